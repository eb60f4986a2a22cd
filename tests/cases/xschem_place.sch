v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {trsw_throw.sym} 0 0 0 0 {name=xthrow}
C {trsw_bypass.sym} 400 0 0 0 {name=xbypass}
C {trsw_ls.sym} 800 0 0 0 {name=xls}
C {trsw_oneshot.sym} 0 400 0 0 {name=xoneshot}
C {trsw_replica.sym} 400 400 0 0 {name=xreplica}
C {trsw_top.sym} 800 400 0 0 {name=xtop}
