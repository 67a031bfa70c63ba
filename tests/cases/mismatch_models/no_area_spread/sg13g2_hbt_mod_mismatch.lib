* Case: npn13G2 without its area spread
.subckt npn13G2 c b e bn
.param Nx=1 dtemp=0
+mm_ok=1
Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1
.model npn13G2_NX_vbic npn
+ level = 9
+ nf = 1.018
+ tnf = 0.00015
.ends npn13G2
