* two-input NAND, aged ten years
.subckt NAND2 VSS VDD A B Y
NM0 N_M0_d A VSS VSS nmos_rvt L=2e-08 nfin=3 $X=0.071 $Y=0.027
NM1 Y B N_M0_d VSS nmos_rvt L=2e-08 nfin=3 $X=0.125 $Y=0.027
NM2 Y A VDD VDD pmos_rvt_a10y L=2e-08 nfin=2 $X=0.071 $Y=0.189
NM3 VDD B Y
+ VDD pmos_rvt_a10y L=2e-08 nfin=2 $X=0.125
+ $Y=0.189
.ends

.model pmos_rvt_a10y bsimcmg_va type = -1
***************
*   general   *
***************
+version = 107             bulkmod = 1
+phig    = 4.7747          epsrox  = 3.9
**
