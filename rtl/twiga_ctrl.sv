// twiga_ctrl sets TWIGA's steering lines S and feedback-bank lines B from GAIN, and with TEST high runs the
// production self test once from reset. The test holds the detector's no-signal level, then for each code
// from 0 up to 3 moves the steering while the bank stays at the code below, strobes both comparators once
// and passes the code when CLO is high and CHI is low. PASS, the first failing code and DONE come at the end.

`timescale 1ns/1ps

module twiga_ctrl #(
    parameter int TRACK_CYCLES = 8,   // TRK high before each hold
    parameter int WAIT_CYCLES  = 12   // settling after a code change, before the strobe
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

    localparam int CW = 5;  // wide enough for TRACK_CYCLES and WAIT_CYCLES up to 31

    // thermometer code of a gain code: 3 -> 000 (top), 2 -> 001, 1 -> 011, 0 -> 111
    function automatic logic [2:0] therm(input logic [1:0] code);
        case (code)
            2'd3:    therm = 3'b000;
            2'd2:    therm = 3'b001;
            2'd1:    therm = 3'b011;
            default: therm = 3'b111;
        endcase
    endfunction

    logic [1:0]  test_sync;
    state_t      state, state_n;
    logic [CW-1:0] cnt, cnt_n;
    logic [1:0]  code, code_n;       // the code under test
    logic        failed, failed_n;   // a code has failed

    logic [2:0]  s_n, b_n;
    logic        zero_n, trk_n, az_n, strb_n, pass_n, done_n;
    logic [1:0]  fail_code_n;

    wire         test_on = test_sync[1];
    wire  [1:0]  below   = (code == 2'd0) ? 2'd0 : code - 2'd1;   // the code below (code 0: itself)
    wire         ok      = clo & ~chi;

    always_comb begin
        state_n     = state;
        cnt_n       = cnt;
        code_n      = code;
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
            failed_n    = 1'b0;
            s_n         = therm(gain);
            b_n         = therm(gain);
            pass_n      = 1'b0;
            fail_code_n = 2'd0;
            done_n      = 1'b0;
        end else begin
            case (state)
                IDLE: begin  // start: zero phase, everything at code 0
                    state_n     = TRACK;
                    cnt_n       = CW'(TRACK_CYCLES - 1);
                    code_n      = 2'd0;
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
                        zero_n = (code == 2'd0);
                        trk_n  = 1'b1;
                        az_n   = (cnt != CW'(1));  // auto-zero ends a clock before the hold
                    end else begin
                        state_n = HOLD;
                        zero_n  = (code == 2'd0);
                    end
                end
                HOLD: begin  // ZERO falls, the new steering goes on, the bank stays at the code below
                    state_n = SETTLE;
                    cnt_n   = CW'(WAIT_CYCLES - 1);
                    s_n     = therm(code);
                    b_n     = therm(below);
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
                SAMPLE: begin  // the comparators' held decision for this code
                    if (!ok && !failed) begin
                        failed_n    = 1'b1;
                        fail_code_n = code;
                    end
                    if (code == 2'd3) begin
                        state_n = FINISH;
                        pass_n  = ok && !failed;
                        done_n  = 1'b1;
                        b_n     = therm(code);
                    end else begin  // bank to this code, then track the new level
                        state_n = TRACK;
                        cnt_n   = CW'(TRACK_CYCLES - 1);
                        code_n  = code + 2'd1;
                        b_n     = therm(code);
                        trk_n   = 1'b1;
                        az_n    = 1'b1;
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
