* made-up PSP 103 cards for the card reader, in the layout of the IHP SG13G2 parameter file
.model made_up_nmos_psp psp103va             type          =  +1
+ swigate       =  1.0                       swgeo         =  1.0        swjunasym     =  0.0
+ toxo          =  '2.0e-09*made_up_toxo'    lov           =  '3e-08 -((1-pre_layout)*9e-09 )'
+ iginvlw       =  '1000.0 *(1+1e-07 /l)*(1+-2e-08 /w)'                  igovw         =  100.0
+ gc2o          =  0.5

.model made_up_nmos_psp_rf pspnqs103va       type          =  +1
+ swigate       =  1.0                       igovw         =  200.0

.model made_up_misspelt_psp psp103va         type          =  +1
+ swigate       =  1.0                       igovw         =  1oo.0

.model made_up_bsim_card nmos
+ level = 54 igcmod = 0 igbmod = 0
