* trsw_pwell
* the kit's pw2dn subcircuit scales its series resistance 1e12 too low (9e-10 ohm um2), which leaves
* ngspice with no operating point on a well fed through a resistor, and ngspice-45's sidewall charge
* stops the time step once the junction nears forward bias. the junction is therefore two plain
* diodes on the kit's corner parameters, one for the area and one for the edge (its area given as
* the perimeter), with the 900 ohm um2 of the kit's standalone diode files
.subckt trsw_pwell PW DNW area=1 edge=1
.model pwell_dnwell d level=3 tlevc=1 cj={sw_pw_dnw_cj*1e-12} mj=0.33982 pb=0.58758 cta=0.0016157
+ tpb=0.0025003 js=1.4693e-17 n=1.0791 rs=900 ik=2080 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv=0.00106 eg=1.17 xti=3.0 tref=30
.model pwell_dnwell_edge d level=3 tlevc=1 cj={3.743e-16*sw_func_pw_dnw_cj} mj=0.23357 pb=0.5348
+ cta=0.0008 tpb=0.001675 js=7.41e-18 n=1.0791 rs=900 bv={16.38/(1+0.3*(sw_func_pw_dnw_cj-1))}
+ ibv=0.00106 eg=1.17 xti=3.0 tref=30
DAREA PW DNW pwell_dnwell area={area}
DEDGE PW DNW pwell_dnwell_edge area={edge}
.ends
