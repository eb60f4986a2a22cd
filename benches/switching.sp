whole switch: calibration, the transmit turn-on at 2 GHz, and the switch back to receive
.include $ROOT/cells/trsw_top.spice

.param f0=2e9
* 0 dBm available from a 50 ohm source
.param arf=0.6325
.param trst=300n
.param ton_tx=4.8u
.param ton_rx=5.4u

.model trsw_cal_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/trsw_cal.vvp"]

* supplies up before reset release; IBIAS drawn from VDD18
VDD18 vdd18 0 {vdd}
VDDH vddh 0 {vddh}
IBIAS vdd18 ibias 2u

* clock, reset and control through source resistors
VCLK clk_src 0 PULSE(0 {vdd} 37n 1n 1n 49n 100n)
RCLK clk_src clk 200
VRST rst_src 0 PWL(0 0 {trst} 0 {trst+2n} {vdd})
RRST rst_src rst_n 1k
VCTRL ctrl_src 0 PWL(0 0 {ton_tx} 0 {ton_tx+1n} {vdd} {ton_rx} {vdd} {ton_rx+1n} 0)
RCTRL ctrl_src ctrl 200

* rf into the transmit port from 30 ns before its edge to 260 ns after it for the turn-on, and again
* from 390 ns to 410 ns for the loss 400 ns after the edge. the receive turn-on is measured from a
* settled start in its own run, so the edge back to receive here carries no rf
VENVTX envtx 0 PWL(0 0 {ton_tx-40n} 0 {ton_tx-30n} 1 {ton_tx+260n} 1 {ton_tx+270n} 0
+ {ton_tx+380n} 0 {ton_tx+390n} 1 {ton_tx+410n} 1 {ton_tx+420n} 0)
BTX txs 0 V = {arf} * v(envtx) * sin(2 * 3.141592653589793 * {f0} * time)
RTX txs tx 50
RANT ant 0 50
RRX rx 0 50

XDUT ant tx rx ctrl clk rst_n ibias cal_done code4 code3 code2 code1 code0 cal_err vdd18 vddh 0 trsw_top

* level for the post script
VLEVEL18 level18 0 {vdd}

.control
set num_threads=1
* the logic's bridges make ngspice cut trtol from 7 to 1 for the whole circuit, which tripled the
* rf windows' time points; xtrtol keeps the truncation error of the analog part at the level of
* every other bench
option xtrtol=7
option klu
save ctrl rst_n cal_done cal_err code4 code3 code2 code1 code0 ant rx
+ xdut.pulse xdut.xcore.gsc_tx xdut.xcore.gsc_rx level18
tran 1n 5.95u
set wr_singlescale
set wr_vecnames
wrdata switching.txt ctrl rst_n cal_done cal_err code4 code3 code2 code1 code0 ant rx
+ xdut.pulse xdut.xcore.gsc_tx xdut.xcore.gsc_rx level18
.endc
.end
