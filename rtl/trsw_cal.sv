`timescale 1ns/1ps

module trsw_cal (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       ctrl,
    input  logic       decide,
    input  logic       valid,
    input  logic       pulse,
    output logic       fire,
    output logic       hold_n,
    output logic       ref_en,
    output logic [4:0] code,
    output logic       done,
    output logic       err
);

    typedef enum logic [2:0] {
        IDLE,
        CLEAR,
        LAUNCH,
        AWAIT,
        READ,
        STOPPED
    } state_t;

    // cycles to wait for valid before decide is read as it stands (a 600 ns pulse takes 8)
    localparam logic [3:0] VALID_TIMEOUT = 4'd15;

    state_t     state, next_state;
    logic [4:0] trial_bit;
    logic [4:0] result;
    logic [3:0] wait_count;
    logic [1:0] reset_sync;
    logic       reset_n;
    logic       gate_open;
    logic       gated_clk;
    logic [1:0] ctrl_sync, valid_sync, pulse_sync, decide_sync;
    logic       ctrl_last;
    logic       ctrl_edge;
    logic       pulse_seen;
    logic       valid_seen;
    logic       last_trial;

    // reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // clock gate
    always_latch
        if (!clk)
            gate_open <= !done;

    assign gated_clk = clk & gate_open;

    // input synchronisers
    // pulse_sync comes out of reset high to keep a fire out of a pulse that was
    // already running when the reset came
    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            ctrl_sync   <= 2'b00;
            valid_sync  <= 2'b00;
            decide_sync <= 2'b00;
            pulse_sync  <= 2'b11;
            ctrl_last   <= 1'b0;
        end else begin
            ctrl_sync   <= {ctrl_sync[0], ctrl};
            valid_sync  <= {valid_sync[0], valid};
            decide_sync <= {decide_sync[0], decide};
            pulse_sync  <= {pulse_sync[0], pulse};
            ctrl_last   <= ctrl_sync[1];
        end

    assign ctrl_edge  = ctrl_sync[1] ^ ctrl_last;
    assign pulse_seen = pulse_sync[1];
    assign valid_seen = valid_sync[1];
    assign last_trial = trial_bit[0];

    assign result = decide_sync[1] ? (code & ~trial_bit) : code;

    // sequence
    // the previous trial's valid stays in its synchroniser for two edges after hold_n
    // falls, and await is only entered through launch to step over it
    always_comb begin
        next_state = state;
        case (state)
            IDLE:
                next_state = CLEAR;
            CLEAR:
                if (!ctrl_edge && !pulse_seen)
                    next_state = LAUNCH;
            LAUNCH:
                if (ctrl_edge)
                    next_state = CLEAR;
                else
                    next_state = AWAIT;
            AWAIT:
                if (ctrl_edge)
                    next_state = CLEAR;
                else if (valid_seen || wait_count == VALID_TIMEOUT)
                    next_state = READ;
            READ:
                if (ctrl_edge || !last_trial)
                    next_state = CLEAR;
                else
                    next_state = STOPPED;
            default:
                next_state = STOPPED;
        endcase
    end

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            state      <= IDLE;
            trial_bit  <= 5'b10000;
            wait_count <= 4'd0;
            fire       <= 1'b0;
            ref_en     <= 1'b0;
            code       <= 5'd31;
            done       <= 1'b0;
            err        <= 1'b0;
        end else begin
            state      <= next_state;
            fire       <= (next_state == LAUNCH);
            wait_count <= (next_state == AWAIT) ? wait_count + 4'd1 : 4'd0;

            if (state == IDLE) begin
                ref_en <= 1'b1;
                code   <= trial_bit;
            end

            // trial result
            if (state == READ && !ctrl_edge) begin
                if (last_trial) begin
                    err    <= (result == 5'd0) || (result == 5'd31);
                    code   <= (result == 5'd0 || result == 5'd31) ? 5'd31 : result + 5'd1;
                    done   <= 1'b1;
                    ref_en <= 1'b0;
                end else begin
                    code      <= result | (trial_bit >> 1);
                    trial_bit <= trial_bit >> 1;
                end
            end
        end

    // hold_n moves on the falling edge to take the replica's latch out of reset half a
    // period before fire rises
    always_ff @(negedge gated_clk or negedge reset_n)
        if (!reset_n)
            hold_n <= 1'b0;
        else
            hold_n <= (next_state == LAUNCH) || (next_state == AWAIT) || (next_state == READ);

endmodule
