// Self-checking bench of twiga_ctrl against a behavioural model of the detector, hold and comparators

`timescale 1ns/1ps

module twiga_ctrl_tb;

    // tester thresholds above THREF (benches/tester.spice: THREF 0.1, THLO 0.1033, THHI 0.22 V)
    localparam real THRESHOLD_LOW_MV  = 3.3;
    localparam real THRESHOLD_HIGH_MV = 120.0;

    // DONE rises on this edge of those that see TEST high: 2 synchroniser edges and IDLE, then code 0
    // (zero phase, hold, wait, strobe and sample) and six more steps of track, hold, wait, strobe and sample
    int done_edge;
    initial done_edge = 3 + dut.PACE * (dut.START_CYCLES + dut.ZERO_WAIT_CYCLES) + 3
        + 2 * (dut.PACE * (dut.TRACK_CYCLES + dut.WAIT_CYCLES) + 3)
        + dut.PACE * (dut.TRACK_CYCLES + dut.TOP_WAIT_CYCLES) + 3
        + 3 * (dut.PACE * (dut.TRACK_CYCLES + dut.LEVEL_WAIT_CYCLES) + 3);

    localparam int STROBES   = 7;
    localparam int TIMEOUT   = 400;

    logic       clk = 1'b0, rst_n = 1'b0, test = 1'b0;
    logic [1:0] gain = 2'd0;
    logic       clo = 1'b0, chi = 1'b0;
    wire  [2:0] s, b;
    wire        zero, trk, az, strb, pass, done;
    wire  [1:0] fail_code;

    twiga_ctrl dut (.*);

    always #5 clk = ~clk;

    // Judged steps (mV) of the testmode runs on the extracted core, runs/testmode/extracted/testmode_<corner>.txt:
    // "judged steering steps, codes 0 to 3" and "judged bank steps, units 2, 1 and 0".
    // The held zero level is held1 of the same record.
    typedef enum int {TT, SS_HOT, SS_COLD, FF_COLD} corner_t;
    real zero_level_mv [4] = '{393.98, 235.69, 182.78, 559.06};
    real steering_mv [4][4] = '{
        '{15.8954,  7.9737, 15.8737, 33.5603},   // tt
        '{12.0063,  8.0188, 13.8529, 26.8506},   // ss_hot
        '{19.1661,  6.2241, 10.1213, 28.5720},   // ss_cold
        '{19.4937,  9.0523, 19.3482, 41.5409}};  // ff_cold
    real bank_mv [4][3] = '{                     // units 0, 1, 2
        '{14.9631, 24.2573, 38.8631},
        '{12.5554, 19.9313, 31.1119},
        '{15.7546, 25.2950, 40.9853},
        '{14.8898, 24.8437, 40.9389}};

    // Analog model. The record fixes each judged step, and a sum of one term a line reproduces all seven:
    // code 0 adds the all-dumped level, a low S_k adds the step of the code that moves it (S2 code 1,
    // S1 code 2, S0 code 3), and a low B_k adds the step of removing unit k at the top code.
    corner_t    corner;
    logic [2:0] stuck_high_s, stuck_low_s, stuck_high_b, stuck_low_b;
    logic       dead_detector;
    real        segment0_scale;
    real        held_mv;
    int         strobes;

    wire [2:0] s_seen = (s | stuck_high_s) & ~stuck_low_s;
    wire [2:0] b_seen = (b | stuck_high_b) & ~stuck_low_b;

    function automatic real det_mv(input logic [2:0] lines_s, input logic [2:0] lines_b, input logic zeroed);
        real level;
        level = zero_level_mv[corner];
        if (dead_detector || zeroed)
            return level;
        level += steering_mv[corner][0];
        if (!lines_s[2]) level += steering_mv[corner][1];
        if (!lines_s[1]) level += steering_mv[corner][2];
        if (!lines_s[0]) level += segment0_scale * steering_mv[corner][3];
        for (int k = 0; k < 3; k++)
            if (!lines_b[k]) level += bank_mv[corner][k];
        return level;
    endfunction

    // hold at TRK's fall, decision at STRB's rise, kept by the output latch until the next strobe
    always @(negedge trk) held_mv = det_mv(s_seen, b_seen, zero);

    always @(posedge strb) begin
        real step;
        step = det_mv(s_seen, b_seen, zero) - held_mv;
        strobes++;
        #1;
        clo = step > THRESHOLD_LOW_MV;
        chi = step > THRESHOLD_HIGH_MV;
    end

    // checks
    int failures = 0, checks = 0;

    task automatic check(input string name, input string what, input int got, input int expected);
        checks++;
        if (got !== expected) begin
            failures++;
            $display("FAIL %s: %s is %0d, expected %0d", name, what, got, expected);
        end
    endtask

    string corner_names [4] = '{"tt", "ss_hot", "ss_cold", "ff_cold"};

    task automatic run_case(input string fault, input logic expect_pass, input logic [1:0] expect_code);
        string name;
        int edges, done_edge_seen, done_rises;
        logic done_before;
        name = {corner_names[corner], " ", fault};

        // TEST high between two edges, then count edges until DONE
        @(negedge clk);
        strobes = 0;
        test = 1'b1;
        edges = 0;
        done_edge_seen = -1;
        done_rises = 0;
        done_before = done;
        while (edges < TIMEOUT) begin
            @(posedge clk);
            edges++;
            #1;
            if (done && !done_before) begin
                done_rises++;
                if (done_edge_seen < 0) done_edge_seen = edges;
            end
            done_before = done;
        end
        check(name, "DONE rises", done_rises, 1);
        check(name, "DONE edge", done_edge_seen, done_edge);
        check(name, "strobes", strobes, STROBES);
        check(name, "PASS", pass, expect_pass);
        check(name, "FAIL_CODE", fail_code, expect_code);

        // TEST low brings back the normal decoder and clears the results
        @(negedge clk);
        test = 1'b0;
        repeat (4) @(posedge clk);
        #1;
        check(name, "DONE after TEST falls", done, 0);
        check(name, "PASS after TEST falls", pass, 0);
    endtask

    task automatic healthy();
        stuck_high_s = 3'b000;
        stuck_low_s = 3'b000;
        stuck_high_b = 3'b000;
        stuck_low_b = 3'b000;
        dead_detector = 1'b0;
        segment0_scale = 1.0;
    endtask

    // expected thermometer lines of a gain code: 3 -> 000 (top) ... 0 -> 111
    function automatic logic [2:0] lines_of(input logic [1:0] code);
        return 3'b111 >> code;
    endfunction

    initial begin
        healthy();
        corner = TT;
        held_mv = 0.0;
        #23 rst_n = 1'b1;

        // normal mode: S and B follow GAIN one clock later, the test lines stay low
        for (int code = 0; code < 4; code++) begin
            @(negedge clk);
            gain = code[1:0];
            @(posedge clk);
            #1;
            check($sformatf("normal gain %0d", code), "S", s, lines_of(code[1:0]));
            check($sformatf("normal gain %0d", code), "B", b, lines_of(code[1:0]));
            check($sformatf("normal gain %0d", code), "ZERO TRK AZ STRB", {zero, trk, az, strb}, 0);
            check($sformatf("normal gain %0d", code), "PASS DONE", {pass, done}, 0);
        end
        gain = 2'd1;

        for (int c = 0; c < 4; c++) begin
            corner = corner_t'(c);

            healthy();
            run_case("healthy", 1'b1, 2'd0);

            // a stuck steering line removes the step of the code that moves it, either way
            for (int k = 0; k < 3; k++) begin
                healthy();
                stuck_high_s[k] = 1'b1;
                run_case($sformatf("S%0d stuck high", k), 1'b0, 2'(3 - k));
                healthy();
                stuck_low_s[k] = 1'b1;
                run_case($sformatf("S%0d stuck low", k), 1'b0, 2'(3 - k));
            end

            // a stuck bank line removes its unit's step, reported as the code 3 - k
            for (int k = 0; k < 3; k++) begin
                healthy();
                stuck_high_b[k] = 1'b1;
                run_case($sformatf("B%0d stuck high", k), 1'b0, 2'(3 - k));
                healthy();
                stuck_low_b[k] = 1'b1;
                run_case($sformatf("B%0d stuck low", k), 1'b0, 2'(3 - k));
            end

            // no step anywhere: the first comparison fails
            healthy();
            dead_detector = 1'b1;
            run_case("dead detector", 1'b0, 2'd0);

            // segment 0 five times too strong: code 3's step (136 to 209 mV) is above THHI
            healthy();
            segment0_scale = 5.0;
            run_case("segment 0 step x5", 1'b0, 2'd3);
        end

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
