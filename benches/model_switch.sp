Verilog-A model of the switch: settled states, both control edges, and the second harmonic at 15 dBm
* the model card, with this corner's fitted parameters, is written into the run folder
.include model_card.spice

.param f0=2e9
* 0 dBm available from a 50 ohm source, as in the transistor runs
.param arf=0.6325
.param ctrl_from=1
.param ctrl_to=1
.param rf_tx=1
.param stop=40n
.csparam stop_time={stop}

VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
VCTRL ctrl_src 0 PWL(0 {ctrl_from * vdd} 40n {ctrl_from * vdd} 41n {ctrl_to * vdd})
RCTRL ctrl_src ctrl 200

VENV env 0 PWL(0 0 2n 0 12n 1)
BTX txs 0 V = {arf * rf_tx} * v(env) * sin(2 * 3.141592653589793 * {f0} * time)
BANT ants 0 V = {arf * (1 - rf_tx)} * v(env) * sin(2 * 3.141592653589793 * {f0} * time)
RTX txs tx 50
RANT ants ant 50
RRX rx 0 50

NSW ant tx rx ctrl vdd18 vddh trsw_spdt_fit

.control
pre_osdi trsw_spdt.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
option interp
save ctrl ant rx

op
let model_code = @nsw[cal_code]
let model_width_ns = 1e9 * @nsw[width]
print model_code model_width_ns

* settled transmit state, rf from the transmit port
tran 20p 40n
wrdata model_settled_tx.txt ant

* settled receive state, rf from the antenna
alterparam ctrl_from=0
alterparam ctrl_to=0
alterparam rf_tx=0
reset
tran 20p 40n
wrdata model_settled_rx.txt rx

* receive on at 40 ns, from a settled transmit state
alterparam ctrl_from=1
alterparam stop=2540n
reset
tran 20p 2540n
wrdata model_edge_rx.txt ctrl rx

* transmit on at 40 ns, from a settled receive state
alterparam ctrl_from=0
alterparam ctrl_to=1
alterparam rf_tx=1
reset
tran 20p 2540n
wrdata model_edge_tx.txt ctrl ant

* transmit held, 15 dBm available
alterparam ctrl_from=1
alterparam arf=3.5566
reset
tran 5p 40n
wrdata model_hd2.txt ant
.endc
.end
