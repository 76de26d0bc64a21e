(DELAYFILE
 (SDFVERSION "3.0")
 (DESIGN "two_stage")
 (DATE "")
 (VENDOR "Parallax")
 (PROGRAM "STA")
 (VERSION "3.1.0")
 (DIVIDER /)
 (VOLTAGE 1.800::1.800)
 (PROCESS "1.000::1.000")
 (TEMPERATURE 25.000::25.000)
 (TIMESCALE 1ns)
 (CELL
  (CELLTYPE "two_stage")
  (INSTANCE)
  (DELAY
   (ABSOLUTE
    (INTERCONNECT a u_inv/A (0.000000::0.000000))
    (INTERCONNECT b u_nand/B (0.000000::0.000000))
    (INTERCONNECT u_inv/Y u_nand/A (0.000000::0.000000))
    (INTERCONNECT u_nand/Y y (0.000000::0.000000))
   )
  )
 )
 (CELL
  (CELLTYPE "fl_inv")
  (INSTANCE u_gone)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.038690::0.038690) (0.041213::0.041213))
   )
  )
 )
 (CELL
  (CELLTYPE "fl_nand2_atop")
  (INSTANCE u_nand)
  (DELAY
   (ABSOLUTE
    (IOPATH A Y (0.092897::0.092897) (0.065679::0.065679))
    (IOPATH B Y (0.133386::0.133386) (0.088530::0.088530))
   )
  )
 )
)
