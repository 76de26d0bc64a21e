* a made-up PSP 103 card whose quote is not closed
.model made_up_garbled_psp psp103va          type          =  +1
+ swigate       =  1.0                       iginvlw       =  '1000.0 *(1+1e-07 /l)
+ igovw         =  100.0
