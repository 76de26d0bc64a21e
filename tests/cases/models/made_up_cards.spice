* made-up transistor cards for the tunnelling overlay tests, in the layout of the kit's FET file
.subckt made_up_nfet d g s b mult=1
.param l = 1 w = 1
Mmade_up_nfet d g s b made_up_nmodel l = {l} w = {w}

.model made_up_nmodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-6
+ version = 4.5 igcmod = 0 igbmod = 0
+ nigc = 0 poxedge = 1 pigcd = 0.5
+ nigbinv = 0 nigbacc = 2

.model made_up_nmodel.2 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 1E-6 wmax = 1E-4
+ version = 4.5 igcmod = 1 igbmod = 1
+ nigc = 2 poxedge = 1 pigcd = 1
+ nigbinv = 3 nigbacc = 1
.ends made_up_nfet

.subckt made_up_pfet d g s b mult=1
.param l = 1 w = 1
Mmade_up_pfet d g s b made_up_pmodel l = {l} w = {w}

.model made_up_pmodel.1 pmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-4
+ version = 4.5 igcmod = 0
+ nigc = 0
.ends made_up_pfet

.subckt made_up_other d g s b mult=1
Mmade_up_other d g s b made_up_omodel l = 1 w = 1
.model made_up_omodel.1 nmos
+ level = 54 lmin = 1.5E-7 lmax = 1E-6 wmin = 4.2E-7 wmax = 1E-4 igcmod = 0 igbmod = 0 nigc = 0
.ends made_up_other
