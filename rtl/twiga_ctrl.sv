// twiga_ctrl sets TWIGA's steering lines S and bank lines B from GAIN, and with TEST high runs the production
// self test once. After a zero phase it judges the steering step of each code from 0 up to 3 with the bank at
// the code below, then, with the steering held at code 3, it judges each bank unit on its own by tracking with
// that unit in and removing it; every step is taken against a fresh track and hold (CLO high and CHI low pass).
// A failing bank unit k is reported as code 3 - k, the code whose step also switches steering segment k.

`timescale 1ns/1ps

module twiga_ctrl #(
    parameter int START_CYCLES      = 6,  // zero phase after TEST rises: the preamplifier tails start and auto-zero
    parameter int TRACK_CYCLES      = 4,  // TRK high before each later hold, auto-zero in all but the last
    parameter int WAIT_CYCLES       = 3,  // after the steering moves of codes 1 and 2 (DC step at OUT)
    parameter int TOP_WAIT_CYCLES   = 4,  // after the move to code 3, the largest DC step at OUT
    parameter int ZERO_WAIT_CYCLES  = 4,  // after ZERO falls: the tone reaches the follower gate through CC
    parameter int LEVEL_WAIT_CYCLES = 2,  // the bank units leave OUT's DC level alone
    parameter int PACE              = 1   // every phase PACE times longer, for settling checks
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic [1:0] gain,
    input  logic       clo,
    input  logic       chi,
    output logic [2:0] s,
    output logic [2:0] b,
    output logic       zero,
    output logic       trk,
    output logic       az,
    output logic       strb,
    output logic       pass,
    output logic [1:0] fail_code,
    output logic       done
);

    typedef enum logic [2:0] {
        IDLE   = 3'd0,
        TRACK  = 3'd1,
        HOLD   = 3'd2,
        SETTLE = 3'd3,
        STROBE = 3'd4,
        SAMPLE = 3'd5,
        FINISH = 3'd6
    } state_t;

    function automatic int larger(input int a, input int b);
        return a > b ? a : b;
    endfunction

    // the counter holds the longest phase
    localparam int LONGEST = larger(larger(larger(START_CYCLES, TRACK_CYCLES), larger(WAIT_CYCLES, TOP_WAIT_CYCLES)),
                                    larger(ZERO_WAIT_CYCLES, LEVEL_WAIT_CYCLES));
    localparam int CW = $clog2(PACE * LONGEST + 1);

    // thermometer code of a gain code: 3 -> 000 (top), 2 -> 001, 1 -> 011, 0 -> 111
    function automatic logic [2:0] therm(input logic [1:0] code);
        case (code)
            2'd3:    therm = 3'b000;
            2'd2:    therm = 3'b001;
            2'd1:    therm = 3'b011;
            default: therm = 3'b111;
        endcase
    endfunction

    // the bank unit that the step to a code switches: code 1 -> unit 2, code 2 -> unit 1, code 3 -> unit 0
    function automatic logic [2:0] unit(input logic [1:0] code);
        case (code)
            2'd1:    unit = 3'b100;
            2'd2:    unit = 3'b010;
            2'd3:    unit = 3'b001;
            default: unit = 3'b000;
        endcase
    endfunction

    logic [1:0]    test_sync;
    state_t        state, state_n;
    logic [CW-1:0] cnt, cnt_n;
    logic [1:0]    code, code_n;       // the code under test
    logic          bank, bank_n;       // judging bank units
    logic          failed, failed_n;   // a step has failed

    logic [2:0]    s_n, b_n;
    logic          zero_n, trk_n, az_n, strb_n, pass_n, done_n;
    logic [1:0]    fail_code_n;

    wire           test_on = test_sync[1];
    wire  [1:0]    below   = (code == 2'd0) ? 2'd0 : code - 2'd1;   // the code below (code 0: itself)
    wire           first   = !bank && (code == 2'd0);               // zero phase
    wire           ok      = clo & ~chi;

    always_comb begin
        state_n     = state;
        cnt_n       = cnt;
        code_n      = code;
        bank_n      = bank;
        failed_n    = failed;
        s_n         = s;
        b_n         = b;
        zero_n      = 1'b0;
        trk_n       = 1'b0;
        az_n        = 1'b0;
        strb_n      = 1'b0;
        pass_n      = pass;
        fail_code_n = fail_code;
        done_n      = done;

        if (!test_on) begin
            state_n     = IDLE;
            cnt_n       = '0;
            code_n      = 2'd0;
            bank_n      = 1'b0;
            failed_n    = 1'b0;
            s_n         = therm(gain);
            b_n         = therm(gain);
            pass_n      = 1'b0;
            fail_code_n = 2'd0;
            done_n      = 1'b0;
        end else begin
            case (state)
                IDLE: begin  // zero phase, everything at code 0
                    state_n     = TRACK;
                    cnt_n       = CW'(PACE * START_CYCLES - 1);
                    code_n      = 2'd0;
                    bank_n      = 1'b0;
                    failed_n    = 1'b0;
                    pass_n      = 1'b0;
                    fail_code_n = 2'd0;
                    done_n      = 1'b0;
                    s_n         = therm(2'd0);
                    b_n         = therm(2'd0);
                    zero_n      = 1'b1;
                    trk_n       = 1'b1;
                    az_n        = 1'b1;
                end
                TRACK: begin
                    if (cnt != '0) begin
                        cnt_n  = cnt - 1'b1;
                        zero_n = first;
                        trk_n  = 1'b1;
                        az_n   = (cnt != CW'(1));  // auto-zero ends a clock before the hold
                    end else begin
                        state_n = HOLD;
                        zero_n  = first;
                    end
                end
                HOLD: begin  // ZERO falls and the step under test is applied
                    state_n = SETTLE;
                    if (bank) begin  // the unit comes out again
                        cnt_n = CW'(PACE * LEVEL_WAIT_CYCLES - 1);
                        b_n   = therm(2'd3);
                    end else begin   // steering to this code, bank at the code below
                        case (code)
                            2'd0:    cnt_n = CW'(PACE * ZERO_WAIT_CYCLES - 1);
                            2'd3:    cnt_n = CW'(PACE * TOP_WAIT_CYCLES - 1);
                            default: cnt_n = CW'(PACE * WAIT_CYCLES - 1);
                        endcase
                        s_n = therm(code);
                        b_n = therm(below);
                    end
                end
                SETTLE: begin
                    if (cnt != '0) begin
                        cnt_n = cnt - 1'b1;
                    end else begin
                        state_n = STROBE;
                        strb_n  = 1'b1;
                    end
                end
                STROBE: begin
                    state_n = SAMPLE;
                end
                SAMPLE: begin  // the comparators' held decision for this step
                    if (!ok && !failed) begin
                        failed_n    = 1'b1;
                        fail_code_n = code;
                    end
                    if (bank && code == 2'd3) begin
                        state_n = FINISH;
                        pass_n  = ok && !failed;
                        done_n  = 1'b1;
                    end else begin
                        state_n = TRACK;
                        cnt_n   = CW'(PACE * TRACK_CYCLES - 1);
                        trk_n   = 1'b1;
                        az_n    = 1'b1;
                        if (bank) begin  // the next unit in alone
                            code_n = code + 2'd1;
                            b_n    = unit(code + 2'd1);
                        end else if (code == 2'd3) begin  // steering stays at code 3, unit 2 in alone
                            bank_n = 1'b1;
                            code_n = 2'd1;
                            b_n    = unit(2'd1);
                        end else begin  // bank to this code, then the next steering step
                            code_n = code + 2'd1;
                            b_n    = therm(code);
                        end
                    end
                end
                FINISH: begin
                    state_n = FINISH;
                end
                default: begin
                    state_n = IDLE;
                end
            endcase
        end
    end

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_sync <= 2'b00;
            state     <= IDLE;
            cnt       <= '0;
            code      <= 2'd0;
            bank      <= 1'b0;
            failed    <= 1'b0;
            s         <= 3'b000;
            b         <= 3'b000;
            zero      <= 1'b0;
            trk       <= 1'b0;
            az        <= 1'b0;
            strb      <= 1'b0;
            pass      <= 1'b0;
            fail_code <= 2'd0;
            done      <= 1'b0;
        end else begin
            test_sync <= {test_sync[0], test};
            state     <= state_n;
            cnt       <= cnt_n;
            code      <= code_n;
            bank      <= bank_n;
            failed    <= failed_n;
            s         <= s_n;
            b         <= b_n;
            zero      <= zero_n;
            trk       <= trk_n;
            az        <= az_n;
            strb      <= strb_n;
            pass      <= pass_n;
            fail_code <= fail_code_n;
            done      <= done_n;
        end
    end

endmodule
