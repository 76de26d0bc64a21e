VERSION 5.7 ;
MACRO case_inv
  CLASS CORE ;
  ORIGIN 0.000 0.000 ;
  SIZE 1.380 BY 2.720 ;
  SITE unithd ;
END case_inv
MACRO case_inv_wide
  CLASS CORE ;
  SIZE 2.300 BY 2.720 ;
END case_inv_wide
MACRO case_nosize
  CLASS CORE ;
  SITE unithd ;
END case_nosize
END LIBRARY
