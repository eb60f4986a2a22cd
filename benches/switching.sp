whole switch: calibration, then turn-on of both throws at 2 GHz
.include $ROOT/cells/trsw_top.spice

.param f0=2e9
* 0 dBm available from a 50 ohm source
.param arf=0.6325
.param trst=300n
.param ton_tx=6u
.param ton_rx=11u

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

* rf sources, running only around each edge
VENVTX envtx 0 PWL(0 0 {ton_tx-150n} 0 {ton_tx-140n} 1 {ton_tx+400n} 1 {ton_tx+410n} 0)
VENVANT envant 0 PWL(0 0 {ton_rx-150n} 0 {ton_rx-140n} 1 {ton_rx+400n} 1 {ton_rx+410n} 0)
BTX txs 0 V = {arf} * v(envtx) * sin(2 * 3.141592653589793 * {f0} * time)
BANT ants 0 V = {arf} * v(envant) * sin(2 * 3.141592653589793 * {f0} * time)
RTX txs tx 50
RANT ants ant 50
RRX rx 0 50

XDUT ant tx rx ctrl clk rst_n ibias cal_done code4 code3 code2 code1 code0 cal_err vdd18 vddh 0 trsw_top

* settled reference: a second core on the same sources, already in the state that each edge
* reaches. its bypass is held on for 1.4 us after each of its own edges, so that the gates are
* settled exactly, and is off through both measurement windows. the logic cannot be run twice in
* one deck, so an ac run after the transient is not an option
VREFCTRL refctrl_src 0 PWL(0 {vdd} {ton_tx+2u} {vdd} {ton_tx+2u+1n} 0)
RREFCTRL refctrl_src refctrl 200
VREFPULSE refpulse_src 0 PWL(0 0 100n 0 101n {vdd} 1.5u {vdd} 1.501u 0
+ {ton_tx+2.1u} 0 {ton_tx+2.101u} {vdd} {ton_tx+3.5u} {vdd} {ton_tx+3.501u} 0)
RREFPULSE refpulse_src refpulse 200
RREFTX txs reftx 50
RREFANT ants refant 50
RREFRX refrx 0 50
XREF refant reftx refrx refctrl refpulse vdd18 vddh 0 trsw_core

* level for the post script
VLEVEL18 level18 0 {vdd}

.control
set num_threads=1
save ctrl rst_n cal_done cal_err code4 code3 code2 code1 code0 ant rx refant refrx
+ xdut.pulse xdut.xcore.gsc_tx xdut.xcore.gsc_rx level18
tran 1n 11.6u
set wr_singlescale
set wr_vecnames
wrdata switching.txt ctrl rst_n cal_done cal_err code4 code3 code2 code1 code0 ant rx refant refrx
+ xdut.pulse xdut.xcore.gsc_tx xdut.xcore.gsc_rx level18

.endc
.end
