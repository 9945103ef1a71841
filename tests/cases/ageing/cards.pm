* two cards in the kit's layout, values made up
.model nmos_rvt bsimcmg_va type = 1
+version = 107             bulkmod = 1
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.372           epsrox  = 3.9
.model pmos_rvt bsimcmg_va type = -1
************************************************************
*                         general                          *
************************************************************
+version = 107             bulkmod = 1
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.8108          epsrox  = 3.9
+u0      = 0.0209
.model pmos_lvt bsimcmg_va type = -1
+phig = 4.8681 phig = 4.9
