`timescale 1ns/1ps

module trsw_cal_reset_tb;

    localparam real CLOCK_PERIOD = 100.0;

    logic       clk = 1'b0;
    logic       clock_running = 1'b0;
    logic       rst_n;
    logic       ctrl = 1'bx;
    logic       decide = 1'bx;
    logic       valid = 1'bx;
    logic       pulse = 1'bx;
    logic       fire;
    logic       hold_n;
    logic       ref_en;
    logic [4:0] code;
    logic       done;
    logic       err;

    trsw_cal dut (.*);

    wire [9:0] outputs = {fire, hold_n, ref_en, code, done, err};
    logic [9:0] unknown = 10'b0;
    integer checks = 0;

    always begin
        wait (clock_running);
        #(CLOCK_PERIOD / 2.0) clk = ~clk;
    end

    task automatic check_outputs;
        for (int i = 0; i < 10; i++)
            if (outputs[i] === 1'bx || outputs[i] === 1'bz)
                unknown[i] = 1'b1;
        checks = checks + 1;
    endtask

    task automatic check_cycles(input integer count);
        repeat (count) begin
            @(negedge clk);
            check_outputs;
        end
    endtask

    initial begin
        // reset with no clock edge and every input unknown
        #0.5;
        rst_n = 1'b0;
        #1.0;
        check_outputs;

        // clock running in reset, inputs still unknown
        clock_running = 1'b1;
        check_cycles(5);

        // release with known inputs and a missing VALID
        ctrl   = 1'b0;
        decide = 1'b0;
        valid  = 1'b0;
        pulse  = 1'b0;
        #(CLOCK_PERIOD * 0.3);
        rst_n = 1'b1;
        check_cycles(30);

        // reset again between clock edges, inputs back to unknown
        #(CLOCK_PERIOD * 0.37);
        rst_n  = 1'b0;
        ctrl   = 1'bx;
        decide = 1'bx;
        valid  = 1'bx;
        pulse  = 1'bx;
        #1.0;
        check_outputs;
        check_cycles(5);

        for (int i = 0; i < 10; i++)
            if (unknown[i])
                $display("unknown output bit %0d", i);
        $display("output samples checked: %0d", checks);
        $display("unknown_outputs = %0d", $countones(unknown));
        $display("outputs = %0d", $bits(outputs));
        $finish;
    end

endmodule
