`include "disciplines.vams"
`include "constants.vams"

// gate networks are normalized to 1 pF, so each resistance is its time constant over 1 pF
`define CNORM 1e-12

module trsw_spdt(ant, tx, rx, ctrl, vdd18, vddh);
    inout ant, tx, rx, ctrl, vdd18, vddh;
    electrical ant, tx, rx, ctrl, vdd18, vddh;
    electrical lag_drive, lag_drive_b, lag1, lag2, ramp, lag_enable;
    electrical gsd_tx, gsc_tx, gs_tx, ghd_tx, ghc_tx, gh_tx, gsd_rx, gsc_rx, gs_rx, ghd_rx, ghc_rx, gh_rx;

    // level shifters: delay to a rising and to a falling output
    parameter real ls_rise = 7e-9 from (0:inf);
    parameter real ls_fall = 4e-9 from (0:inf);

    // channel conductance k od / (1 + theta od), od the overdrive smoothed over n below threshold
    parameter real series_k = 0.1 from (0:inf);
    parameter real series_vth = 0.8;
    parameter real series_n = 0.05 from (0:inf);
    parameter real series_theta = 0.4 from [0:inf);
    parameter real shunt_k = 0.05 from (0:inf);
    parameter real shunt_vth = 0.8;
    parameter real shunt_n = 0.05 from (0:inf);
    parameter real shunt_theta = 0.4 from [0:inf);

    // capacitances against voltage, c0 + c1 v + c2 v^2: off series stack (antenna to port),
    // antenna side of a throw to ground, port side of a throw to ground with its shunt stack off
    parameter real series_c0 = 300e-15 from [0:inf);
    parameter real series_c1 = 0;
    parameter real series_c2 = 0;
    parameter real ant_c0 = 300e-15 from [0:inf);
    parameter real ant_c1 = 0;
    parameter real ant_c2 = 0;
    parameter real port_c0 = 300e-15 from [0:inf);
    parameter real port_c1 = 0;
    parameter real port_c2 = 0;

    // gate networks: level shifter output, common resistor, bypassed and per-gate time constants
    parameter real series_tau_drive = 20e-9 from (0:inf);
    parameter real shunt_tau_drive = 20e-9 from (0:inf);
    parameter real series_tau_common = 1.4e-6 from (0:inf);
    parameter real series_tau_bypassed = 15e-9 from (0:inf);
    parameter real series_tau_gate = 6e-9 from (0:inf);
    parameter real shunt_tau_common = 1.3e-6 from (0:inf);
    parameter real shunt_tau_bypassed = 6e-9 from (0:inf);
    parameter real shunt_tau_gate = 12e-9 from (0:inf);

    // follower: a rising gate stops at VDDH less this threshold while bypassed
    parameter real series_follower_vth = 0.7;
    parameter real shunt_follower_vth = 0.7;

    // one-shot width law and the replica's settling time
    parameter real width0 = 25e-9 from (0:inf);
    parameter real width_step = 5e-9 from (0:inf);
    parameter real settle = 60e-9 from (0:inf);

    (* desc = "calibrated code" *) real cal_code;
    (* desc = "one-shot width at the calibrated code" *) real width;

    real vh, sel, change, reset, pulse, g_reset;
    real top, tau_ramp, tau_edge, tau_drive, tau_drive_b, tau_enable, drive, drive_b, enable;
    integer code;

    analog function real softplus;
        input x, s;
        real x, s;
        begin
            if (x / s > 40.0)
                softplus = x;
            else
                softplus = s * ln(1.0 + exp(x / s));
        end
    endfunction

    analog function real sigmoid;
        input x;
        real x;
        begin
            if (x > 40.0)
                sigmoid = 1.0;
            else if (x < -40.0)
                sigmoid = 0.0;
            else
                sigmoid = 1.0 / (1.0 + exp(-x));
        end
    endfunction

    // delay of an rc output heading up (difference above 0) or down
    analog function real lagged;
        input difference, smoothing, rise, fall;
        real difference, smoothing, rise, fall;
        begin
            lagged = fall + (rise - fall) * sigmoid(difference / smoothing);
        end
    endfunction

    // channel end of a follower: the node voltage, held at the top once it passes it
    analog function real clipped;
        input v, top;
        real v, top;
        begin
            clipped = top - softplus(top - v, 0.02);
        end
    endfunction

    analog function real channel;
        input vg, k, vth, n, theta;
        real vg, k, vth, n, theta, overdrive;
        begin
            overdrive = softplus(vg - vth, n);
            channel = k * overdrive / (1.0 + theta * overdrive);
        end
    endfunction

    analog function real charge;
        input v, c0, c1, c2;
        real v, c0, c1, c2;
        begin
            charge = c0 * v + c1 * v * v / 2.0 + c2 * v * v * v / 3.0;
        end
    endfunction

    analog begin
        vh = V(vddh);

        // calibration outcome: the smallest code whose width exceeds the settling time
        code = 0;
        while (code < 31 && width0 + width_step * code <= settle)
            code = code + 1;
        cal_code = code;
        width = width0 + width_step * code;

        // level shifters: a lagged copy of the input flips a sharp output, at the delay of the
        // output's direction; the lag's resistance changes with the direction so that its charge
        // stays linear
        sel = sigmoid((V(ctrl) - V(vdd18) / 2.0) / 0.02);
        tau_drive = lagged(sel - V(lag_drive), 0.02, ls_rise, ls_fall);
        I(lag_drive) <+ (V(lag_drive) - sel) * `M_LN2 * 1e-12 / tau_drive;
        I(lag_drive) <+ ddt(1e-12 * V(lag_drive));
        tau_drive_b = lagged(1.0 - sel - V(lag_drive_b), 0.02, ls_rise, ls_fall);
        I(lag_drive_b) <+ (V(lag_drive_b) - 1.0 + sel) * `M_LN2 * 1e-12 / tau_drive_b;
        I(lag_drive_b) <+ ddt(1e-12 * V(lag_drive_b));
        drive = vh * sigmoid((V(lag_drive) - 0.5) / 0.03);
        drive_b = vh * sigmoid((V(lag_drive_b) - 0.5) / 0.03);

        // one-shot: two lagged copies of the control differ only around an edge, which empties
        // the ramp and holds it empty for 3.47 lag constants; the ramp then charges towards 2, so
        // it crosses 1 a time constant times ln 2 later
        tau_edge = 0.5e-9;
        I(lag1) <+ (V(lag1) - sel) / 1e3;
        I(lag1) <+ ddt(tau_edge / 1e3 * V(lag1));
        I(lag2) <+ (V(lag2) - V(lag1)) / 1e3;
        I(lag2) <+ ddt(tau_edge / 1e3 * V(lag2));
        change = sqrt((V(lag1) - V(lag2)) * (V(lag1) - V(lag2)) + 1e-6);
        reset = sigmoid((change - 0.1) / 0.01);
        tau_ramp = (width - 3.465 * tau_edge) / `M_LN2;
        g_reset = 1e-3 * tau_ramp / 20e-12;
        I(ramp) <+ (V(ramp) - 2.0) / 1e3;
        I(ramp) <+ ddt(tau_ramp / 1e3 * V(ramp));
        I(ramp) <+ g_reset * reset * V(ramp);
        pulse = sigmoid((1.0 - V(ramp)) / 0.01);
        tau_enable = lagged(pulse - V(lag_enable), 0.02, ls_rise, ls_fall);
        I(lag_enable) <+ (V(lag_enable) - pulse) * `M_LN2 * 1e-12 / tau_enable;
        I(lag_enable) <+ ddt(1e-12 * V(lag_enable));
        enable = sigmoid((V(lag_enable) - 0.5) / 0.03);

        // gate networks: level shifter output resistance, common resistor, bypass follower,
        // per-gate resistor, gate capacitance. each network has its own copy of the output
        // resistance, fitted with the load of both networks on that output
        top = vh - series_follower_vth;
        I(gsd_tx) <+ (V(gsd_tx) - drive) * `CNORM / series_tau_drive;
        I(gsd_tx) <+ ddt(0.01 * `CNORM * V(gsd_tx));
        I(gsd_tx, gsc_tx) <+ V(gsd_tx, gsc_tx) * `CNORM / series_tau_common;
        I(gsd_tx, gsc_tx) <+ enable * (clipped(V(gsd_tx), top) - clipped(V(gsc_tx), top)) * `CNORM / series_tau_bypassed;
        I(gsc_tx, gs_tx) <+ V(gsc_tx, gs_tx) * `CNORM / series_tau_gate;
        I(gsc_tx) <+ ddt(0.01 * `CNORM * V(gsc_tx));
        I(gs_tx) <+ ddt(`CNORM * V(gs_tx));

        I(gsd_rx) <+ (V(gsd_rx) - drive_b) * `CNORM / series_tau_drive;
        I(gsd_rx) <+ ddt(0.01 * `CNORM * V(gsd_rx));
        I(gsd_rx, gsc_rx) <+ V(gsd_rx, gsc_rx) * `CNORM / series_tau_common;
        I(gsd_rx, gsc_rx) <+ enable * (clipped(V(gsd_rx), top) - clipped(V(gsc_rx), top)) * `CNORM / series_tau_bypassed;
        I(gsc_rx, gs_rx) <+ V(gsc_rx, gs_rx) * `CNORM / series_tau_gate;
        I(gsc_rx) <+ ddt(0.01 * `CNORM * V(gsc_rx));
        I(gs_rx) <+ ddt(`CNORM * V(gs_rx));

        top = vh - shunt_follower_vth;
        I(ghd_tx) <+ (V(ghd_tx) - drive_b) * `CNORM / shunt_tau_drive;
        I(ghd_tx) <+ ddt(0.01 * `CNORM * V(ghd_tx));
        I(ghd_tx, ghc_tx) <+ V(ghd_tx, ghc_tx) * `CNORM / shunt_tau_common;
        I(ghd_tx, ghc_tx) <+ enable * (clipped(V(ghd_tx), top) - clipped(V(ghc_tx), top)) * `CNORM / shunt_tau_bypassed;
        I(ghc_tx, gh_tx) <+ V(ghc_tx, gh_tx) * `CNORM / shunt_tau_gate;
        I(ghc_tx) <+ ddt(0.01 * `CNORM * V(ghc_tx));
        I(gh_tx) <+ ddt(`CNORM * V(gh_tx));

        I(ghd_rx) <+ (V(ghd_rx) - drive) * `CNORM / shunt_tau_drive;
        I(ghd_rx) <+ ddt(0.01 * `CNORM * V(ghd_rx));
        I(ghd_rx, ghc_rx) <+ V(ghd_rx, ghc_rx) * `CNORM / shunt_tau_common;
        I(ghd_rx, ghc_rx) <+ enable * (clipped(V(ghd_rx), top) - clipped(V(ghc_rx), top)) * `CNORM / shunt_tau_bypassed;
        I(ghc_rx, gh_rx) <+ V(ghc_rx, gh_rx) * `CNORM / shunt_tau_gate;
        I(ghc_rx) <+ ddt(0.01 * `CNORM * V(ghc_rx));
        I(gh_rx) <+ ddt(`CNORM * V(gh_rx));

        // transmit throw
        I(ant, tx) <+ channel(V(gs_tx), series_k, series_vth, series_n, series_theta) * V(ant, tx);
        I(ant, tx) <+ ddt(charge(V(ant, tx), series_c0, series_c1, series_c2));
        I(tx) <+ channel(V(gh_tx), shunt_k, shunt_vth, shunt_n, shunt_theta) * V(tx);
        I(tx) <+ ddt(charge(V(tx), port_c0, port_c1, port_c2));
        I(ant) <+ ddt(charge(V(ant), ant_c0, ant_c1, ant_c2));

        // receive throw
        I(ant, rx) <+ channel(V(gs_rx), series_k, series_vth, series_n, series_theta) * V(ant, rx);
        I(ant, rx) <+ ddt(charge(V(ant, rx), series_c0, series_c1, series_c2));
        I(rx) <+ channel(V(gh_rx), shunt_k, shunt_vth, shunt_n, shunt_theta) * V(rx);
        I(rx) <+ ddt(charge(V(rx), port_c0, port_c1, port_c2));
        I(ant) <+ ddt(charge(V(ant), ant_c0, ant_c1, ant_c2));
    end
endmodule
