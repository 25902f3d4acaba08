* Test model card for scripts/recompute_shifts.py, in the layout of the kit's TT card

** Hspice modelcard
.model nmos_lvt bsimcmg_va type = 1 
************************************************************
*                         general                          *
************************************************************
+version = 107             bulkmod = 1               igcmod  = 1               igbmod  = 0             
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.2             epsrox  = 3.9           

** Hspice modelcard
.model nmos_rvt bsimcmg_va type = 1 
************************************************************
*                         general                          *
************************************************************
+version = 107             bulkmod = 1               igcmod  = 1               igbmod  = 0             
+eot     = 1.2e-009        eotbox  = 1.4e-007        eotacc  = 1e-010          tfin    = 6.5e-009      
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.372           epsrox  = 4.1           
************************************************************
*                       capacitance                        *
************************************************************
+cgso    = 1.6e-010        cgdo    = 1.6e-010        cgsl    = 0               cgdl    = 0             

** Hspice modelcard
.model pmos_rvt bsimcmg_va type = -1 
************************************************************
*                         general                          *
************************************************************
+version = 107             bulkmod = 1               igcmod  = 1               igbmod  = 0             
+eot     = 1e-009          eotbox  = 1.4e-007        eotacc  = 3e-010          tfin    = 6.5e-009      
+toxp    = 2.1e-009        nbody   = 1e+022          phig    = 4.8108          epsrox  = 3.9           
