`timescale 1ns/1ps

module trsw_cal_tb;

    localparam real    CLOCK_PERIOD  = 100.0;
    localparam real    ONESHOT_DELAY = 3.0;
    localparam integer CYCLE_LIMIT   = 80;
    localparam integer DONE_TIMEOUT  = 400;

    localparam integer NO_DISTURBANCE = 0;
    localparam integer CTRL_EDGE      = 1;
    localparam integer RESET_PULSE    = 2;

    localparam integer PHASE_CLEAR    = 0;
    localparam integer PHASE_FIRE     = 1;
    localparam integer PHASE_PULSE    = 2;
    localparam integer PHASE_DECISION = 3;
    localparam integer PHASE_READ     = 4;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       ctrl = 1'b0;
    logic       decide;
    logic       valid;
    logic       pulse = 1'b0;
    logic       fire;
    logic       hold_n;
    logic       ref_en;
    logic [4:0] code;
    logic       done;
    logic       err;

    trsw_cal dut (.*);

    integer seed = 20261;

    function automatic real uniform(input real low, input real high);
        integer draw;
        draw = $random(seed);
        if (draw < 0)
            draw = -draw;
        return low + (high - low) * (draw % 1000000) / 1000000.0;
    endfunction

    // clock at a random phase
    initial begin
        #(uniform(1.0, CLOCK_PERIOD));
        forever #(CLOCK_PERIOD / 2.0) clk = ~clk;
    end

    // loop model
    real    width_ns [0:31];
    real    settle_ns;
    integer decide_mode = 0;
    logic   valid_missing = 1'b0;
    logic   decide_model = 1'b0;
    logic   valid_model = 1'b0;

    assign decide = (decide_mode == 1) ? 1'b0 : (decide_mode == 2) ? 1'b1 : decide_model;
    assign valid  = valid_missing ? 1'b0 : valid_model;

    // one-shot, retriggered by FIRE and by both CTRL edges
    real  pulse_end = 0.0;
    event trigger;

    always @(posedge fire or posedge ctrl or negedge ctrl) begin
        pulse_end = $realtime + ONESHOT_DELAY + width_ns[code];
        -> trigger;
    end

    always begin
        @(trigger);
        #(ONESHOT_DELAY);
        pulse = 1'b1;
        while ($realtime < pulse_end - 0.01)
            #(pulse_end - $realtime);
        pulse = 1'b0;
    end

    // replica, comparator and output latch
    logic   started = 1'b0;
    real    start_time = 0.0;
    integer clear_count = 0;

    always @(negedge hold_n) begin
        started      = 1'b0;
        decide_model = 1'b0;
        valid_model  = 1'b0;
        clear_count  = clear_count + 1;
    end

    always @(posedge pulse)
        if (hold_n === 1'b1 && !started) begin
            started    = 1'b1;
            start_time = $realtime;
        end

    always @(negedge pulse) begin : strobe
        integer clear_seen;
        logic   settled;
        if (hold_n === 1'b1) begin
            clear_seen = clear_count;
            settled    = started && ($realtime - start_time >= settle_ns);
            #(uniform(0.0, 20.0));
            if (clear_seen == clear_count && hold_n === 1'b1 && !valid_model) begin
                decide_model = settled;
                valid_model  = 1'b1;
            end
        end
    end

    // case bookkeeping
    integer cases = 0;
    integer failures = 0;
    integer cycles = 0;
    integer cycles_max = 0;
    logic   case_failed;
    logic   checking = 1'b0;
    logic   after_done = 1'b0;
    logic   ctrl_case = 1'b0;
    string  case_name;

    task automatic fail(input string what);
        if (!case_failed)
            $display("FAIL %s: %s at %0t", case_name, what, $realtime);
        case_failed = 1'b1;
    endtask

    always @(posedge clk)
        if (rst_n === 1'b1 && done !== 1'b1)
            cycles = cycles + 1;

    always @(posedge rst_n)
        cycles = 0;

    // sequence checks
    real  ctrl_time = -1.0e9;
    real  hold_rise_time = -1.0e9;
    logic [4:0] fire_code;
    integer fires = 0;

    always @(ctrl)
        ctrl_time = $realtime;

    always @(posedge hold_n)
        hold_rise_time = $realtime;

    always @(posedge fire)
        if (checking) begin
            fires     = fires + 1;
            fire_code = code;
            if (pulse === 1'b1 && !(ctrl_case && $realtime - ctrl_time < 4.0 * CLOCK_PERIOD))
                fail("FIRE while PULSE is high");
            if (hold_n !== 1'b1 || $realtime - hold_rise_time < 20.0)
                fail("FIRE less than 20 ns after HOLD_N rose");
            if (done === 1'b1)
                fail("FIRE after CAL_DONE");
        end

    always @(negedge pulse)
        if (checking && hold_n === 1'b1 && rst_n === 1'b1 && done !== 1'b1) begin
            if (ref_en !== 1'b1)
                fail("strobe with REF_EN off");
            if ($realtime - ctrl_time > 12.0 * CLOCK_PERIOD && code !== fire_code)
                fail("CODE changed during a trial");
        end

    always @(fire or hold_n or ref_en or code or done or err)
        if (after_done)
            fail("output changed after CAL_DONE");

    always @(posedge dut.gated_clk)
        if (after_done)
            fail("clock still running after CAL_DONE");

    // width tables
    task automatic table_linear;
        for (int c = 0; c < 32; c++)
            width_ns[c] = 40.0 + c * 560.0 / 31.0;
    endtask

    task automatic table_geometric;
        for (int c = 0; c < 32; c++)
            width_ns[c] = 40.0 * $pow(15.0, c / 31.0);
    endtask

    task automatic table_uneven;
        real step [0:31];
        real total;
        total = 0.0;
        for (int c = 1; c < 32; c++) begin
            step[c] = uniform(0.3, 3.0);
            total = total + step[c];
        end
        width_ns[0] = 40.0;
        for (int c = 1; c < 32; c++)
            width_ns[c] = width_ns[c - 1] + step[c] * 560.0 / total;
    endtask

    task automatic table_flat;
        for (int c = 0; c < 32; c++)
            width_ns[c] = 600.0;
    endtask

    // settling time between the widths of codes target-1 and target
    task automatic place_settling(input integer target);
        if (target <= 0)
            settle_ns = width_ns[0] * uniform(0.3, 0.9);
        else if (target >= 32)
            settle_ns = width_ns[31] + uniform(5.0, 100.0);
        else
            settle_ns = width_ns[target - 1] + (width_ns[target] - width_ns[target - 1]) * uniform(0.1, 0.9);
    endtask

    function automatic integer expected_code(input integer target);
        return (target <= 1 || target >= 32) ? 31 : target;
    endfunction

    // disturbances
    task automatic wait_phase(input integer trial, input integer phase);
        case (phase)
            PHASE_CLEAR: begin
                if (trial == 0)
                    #(uniform(1.0, 2.0 * CLOCK_PERIOD));
                else begin
                    repeat (trial) @(posedge fire);
                    @(negedge hold_n);
                    #(uniform(1.0, 0.9 * CLOCK_PERIOD));
                end
            end
            PHASE_FIRE: begin
                repeat (trial + 1) @(posedge fire);
                #(uniform(1.0, 0.9 * CLOCK_PERIOD));
            end
            PHASE_PULSE: begin
                repeat (trial + 1) @(posedge fire);
                @(posedge pulse);
                #(uniform(0.1, 0.9) * width_ns[code]);
            end
            PHASE_DECISION: begin
                repeat (trial + 1) @(posedge fire);
                @(posedge valid_model);
                #(uniform(0.0, CLOCK_PERIOD));
            end
            PHASE_READ: begin
                repeat (trial + 1) @(posedge fire);
                @(posedge valid_model);
                #(uniform(CLOCK_PERIOD, 3.0 * CLOCK_PERIOD));
            end
        endcase
    endtask

    task automatic disturb(input integer kind, input integer trial, input integer phase);
        wait_phase(trial, phase);
        if (kind == CTRL_EDGE)
            ctrl = ~ctrl;
        else begin
            rst_n = 1'b0;
            #(uniform(5.0, 3.5 * CLOCK_PERIOD));
            rst_n = 1'b1;
        end
    endtask

    // one calibration from reset to CAL_DONE
    task automatic run_case(input string name, input integer target, input integer kind,
                            input integer trial, input integer phase, input logic budget);
        integer want_code;
        logic   want_err;

        case_name   = name;
        case_failed = 1'b0;
        after_done  = 1'b0;
        ctrl_case   = (kind == CTRL_EDGE);
        fires       = 0;
        want_code   = expected_code(target);
        want_err    = (target <= 1 || target >= 32) || decide_mode != 0 || valid_missing;
        if (decide_mode != 0 || valid_missing)
            want_code = 31;

        // reset, with any running pulse let out
        rst_n = 1'b0;
        ctrl  = (uniform(0.0, 1.0) > 0.5);
        #(uniform(700.0, 900.0));
        checking = 1'b1;
        rst_n = 1'b1;

        if (kind != NO_DISTURBANCE)
            fork
                disturb(kind, trial, phase);
                #(DONE_TIMEOUT * CLOCK_PERIOD);
            join_any
        disable fork;

        fork
            wait (done === 1'b1);
            #(DONE_TIMEOUT * CLOCK_PERIOD);
        join_any
        disable fork;

        if (done !== 1'b1)
            fail("no CAL_DONE");
        else begin
            if (code !== want_code)
                fail($sformatf("code %0d, expected %0d", code, want_code));
            if (err !== want_err)
                fail($sformatf("CAL_ERR %b, expected %b", err, want_err));
            if (budget && cycles > CYCLE_LIMIT)
                fail($sformatf("%0d cycles", cycles));
            if (hold_n !== 1'b0 || ref_en !== 1'b0 || fire !== 1'b0)
                fail("HOLD_N, REF_EN or FIRE wrong after CAL_DONE");
            if (kind == CTRL_EDGE && fires > 6)
                fail($sformatf("%0d trials fired", fires));
            if ($test$plusargs("verbose"))
                $display("%s: %0d cycles", name, cycles);
            if (budget && cycles > cycles_max)
                cycles_max = cycles;
            #(1.0);
            after_done = 1'b1;
            #(8.0 * CLOCK_PERIOD);
        end

        after_done = 1'b0;
        checking = 1'b0;
        cases = cases + 1;
        if (case_failed)
            failures = failures + 1;
    endtask

    task automatic settled_codes(input string table_name);
        for (int target = 0; target <= 32; target++) begin
            place_settling(target);
            run_case($sformatf("%s table, settled code %0d", table_name, target), target,
                     NO_DISTURBANCE, 0, 0, 1'b1);
        end
    endtask

    string phase_name [0:4] = '{"clear", "fire", "pulse", "decision", "read"};

    initial begin
        // every settled code on three width tables
        table_linear;
        settled_codes("linear");
        table_geometric;
        settled_codes("geometric");
        table_uneven;
        settled_codes("uneven");

        // comparator stuck
        table_linear;
        for (int mode = 1; mode <= 2; mode++)
            for (int target = 5; target <= 25; target += 20) begin
                decide_mode = mode;
                place_settling(target);
                run_case($sformatf("DECIDE stuck at %0d, settled code %0d", mode - 1, target),
                         target, NO_DISTURBANCE, 0, 0, 1'b1);
            end
        decide_mode = 0;

        // VALID never raised
        valid_missing = 1'b1;
        decide_mode = 1;
        place_settling(12);
        run_case("VALID and DECIDE stuck at 0", 12, NO_DISTURBANCE, 0, 0, 1'b0);
        valid_missing = 1'b0;
        decide_mode = 0;

        // CTRL edge in every phase of every trial
        for (int trial = 0; trial < 5; trial++)
            for (int phase = 0; phase < 5; phase++)
                for (int repeat_index = 0; repeat_index < 2; repeat_index++) begin
                    int target;
                    if (repeat_index == 0) begin
                        table_linear;
                        target = 2 + ($unsigned($random(seed)) % 30);
                    end else begin
                        table_uneven;
                        target = 2 + ($unsigned($random(seed)) % 30);
                    end
                    place_settling(target);
                    run_case($sformatf("CTRL edge in trial %0d, %s phase, settled code %0d",
                                       trial, phase_name[phase], target),
                             target, CTRL_EDGE, trial, phase, 1'b1);
                end

        // cycle budget at 600 ns widths with one repeated trial
        table_flat;
        decide_mode = 1;
        for (int phase = 0; phase < 5; phase++)
            for (int repeat_index = 0; repeat_index < 4; repeat_index++) begin
                place_settling(32);
                run_case($sformatf("600 ns widths, CTRL edge in trial 4, %s phase", phase_name[phase]),
                         32, CTRL_EDGE, 4, phase, 1'b1);
            end
        decide_mode = 0;

        // RST_N pulse in every phase of every trial
        for (int trial = 0; trial < 5; trial++)
            for (int phase = 0; phase < 5; phase++) begin
                int target;
                table_linear;
                target = 2 + ($unsigned($random(seed)) % 30);
                place_settling(target);
                run_case($sformatf("RST_N pulse in trial %0d, %s phase, settled code %0d",
                                   trial, phase_name[phase], target),
                         target, RESET_PULSE, trial, phase, 1'b1);
            end

        // RST_N pulse during a long pulse
        table_flat;
        for (int trial = 0; trial < 5; trial++) begin
            place_settling(32);
            run_case($sformatf("600 ns widths, RST_N pulse during the pulse of trial %0d", trial),
                     32, RESET_PULSE, trial, PHASE_PULSE, 1'b1);
        end
        table_linear;
        for (int trial = 0; trial < 5; trial++) begin
            place_settling(31);
            run_case($sformatf("settled code 31, RST_N pulse during the pulse of trial %0d", trial),
                     31, RESET_PULSE, trial, PHASE_PULSE, 1'b1);
        end

        $display("cycles_max = %0d", cycles_max);
        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $finish;
    end

endmodule
