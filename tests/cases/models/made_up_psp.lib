* made-up PSP subcircuits for the card reader, in the layout of the IHP SG13G2 model file
.param made_up_toxo = 1.5

.subckt made_up_nmos d g s b
+ w=0.35u l=0.34u as=0 ad=0 pd=0 ps=0 rfmode=0 pre_layout=1
.include made_up_psp_parm.lib
.if (rfmode == 0)
    .if (as <= 1e-50)
        Nmade_up_nmos d g s b made_up_nmos_plain
          + w=w l=l
    .else
        Nmade_up_nmos d g s b made_up_nmos_psp
          + w=w l=l as='as' ad='ad' pd='pd' ps='ps'
    .endif
.elseif (rfmode == 1)
    Nmade_up_nmos d g s b made_up_nmos_psp_rf w=w l=l
.else
    Nmade_up_nmos d g s b made_up_nmos_other w=w l=l
.endif
.ends

.subckt made_up_missing d g s b
+ w=0.35u l=0.34u
.include made_up_psp_parm.lib
Nmade_up_missing d g s b made_up_absent_psp w=w l=l
.ends

.subckt made_up_misspelt d g s b
+ w=0.35u l=0.34u
.include made_up_psp_parm.lib
Nmade_up_misspelt d g s b made_up_misspelt_psp w=w l=l
.ends

.subckt made_up_bsim d g s b
+ w=0.35u l=0.34u
.include made_up_psp_parm.lib
Nmade_up_bsim d g s b made_up_bsim_card w=w l=l
.ends

.subckt made_up_garbled d g s b
+ w=0.35u l=0.34u
.include made_up_psp_garbled.lib
Nmade_up_garbled d g s b made_up_garbled_psp w=w l=l
.ends

.subckt made_up_unincluded d g s b
+ w=0.35u l=0.34u
.include made_up_absent_parm.lib
Nmade_up_unincluded d g s b made_up_nmos_psp w=w l=l
.ends

.subckt made_up_unended d g s b
+ w=0.35u l=0.34u
.include made_up_psp_parm.lib
.if (w > 1e-6)
    Nmade_up_unended d g s b made_up_nmos_psp w=w l=l
.ends
