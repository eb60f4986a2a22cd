* trsw_dnwell
* the kit's ps2dn subcircuit has the same series resistance error as pw2dn, so this junction is
* also two plain diodes on the kit's corner parameters (see trsw_pwell)
.subckt trsw_dnwell DNW SUB area=1 edge=1
.model dnwell_psub d level=3 tlevc=1 cj={sw_dnw_sub_cj*1e-12} mj=0.49 pb=0.5348 cta=0.0016157
+ tpb=0.0025003 js=6.1049e-17 n=1.0791 rs=900 ik=2080 bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv=0.00106 eg=1.17 xti=1.0 tref=30
.model dnwell_psub_edge d level=3 tlevc=1 cj={8.1664e-16*sw_func_dnw_sub_cj} mj=0.20024 pb=0.5348
+ cta=0.0008 tpb=0.001675 js=8.1115e-16 n=1.0791 rs=900 bv={16.95/(1+0.2*(sw_func_dnw_sub_cj-1))}
+ ibv=0.00106 eg=1.17 xti=1.0 tref=30
DAREA SUB DNW dnwell_psub area={area}
DEDGE SUB DNW dnwell_psub_edge area={edge}
.ends
