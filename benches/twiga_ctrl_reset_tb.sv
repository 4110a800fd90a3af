// twiga_ctrl outputs after reset: any X or Z bit is counted, with TEST high and with TEST low

`timescale 1ns/1ps

module twiga_ctrl_reset_tb;

    logic       clk = 1'b0, rst_n = 1'b1, test = 1'b0;
    logic [1:0] gain = 2'd2;
    logic       clo = 1'b0, chi = 1'b0;
    wire  [2:0] s, b;
    wire        zero, trk, az, strb, pass, done;
    wire  [1:0] fail_code;

    twiga_ctrl dut (.*);

    always #5 clk = ~clk;

    wire [13:0] outputs = {s, b, zero, trk, az, strb, pass, fail_code, done};
    int unknown_outputs = 0, checks = 0;
    logic [13:0] seen_unknown;

    function automatic string name_of(input int bit_index);
        case (bit_index)
            13: return "s[2]";
            12: return "s[1]";
            11: return "s[0]";
            10: return "b[2]";
            9:  return "b[1]";
            8:  return "b[0]";
            7:  return "zero";
            6:  return "trk";
            5:  return "az";
            4:  return "strb";
            3:  return "pass";
            2:  return "fail_code[1]";
            1:  return "fail_code[0]";
            0:  return "done";
            default: return $sformatf("bit %0d", bit_index);
        endcase
    endfunction

    // every bit that is ever unknown counts once for each TEST setting
    task automatic look(input string when);
        checks++;
        for (int k = 0; k < 14; k++)
            if (outputs[k] === 1'bx || outputs[k] === 1'bz) begin
                $display("UNKNOWN %s: %s is %b at %0t", when, name_of(k), outputs[k], $time);
                if (!seen_unknown[k]) begin
                    seen_unknown[k] = 1'b1;
                    unknown_outputs++;
                end
            end
    endtask

    task automatic reset_and_look(input logic test_level);
        string label;
        label = test_level ? "TEST high" : "TEST low";
        seen_unknown = '0;
        test = test_level;

        // The reset falls between edges and is held for five; the flops start unknown only on the
        // first pass, so the second pass also checks a reset in the middle of a running sequence.
        @(negedge clk);
        #2 rst_n = 1'b0;
        #1 look({label, ", reset just asserted"});
        repeat (5) begin
            @(posedge clk);
            #1 look({label, ", in reset"});
        end

        @(negedge clk);
        rst_n = 1'b1;
        #1 look({label, ", reset just released"});
        for (int edge_count = 1; edge_count <= 200; edge_count++) begin
            @(posedge clk);
            #1;
            if (edge_count <= 5 || edge_count % 10 == 0 || edge_count == 163)
                look($sformatf("%s, %0d edges after release", label, edge_count));
        end
    endtask

    initial begin
        reset_and_look(1'b1);
        reset_and_look(1'b0);
        $display("checks = %0d", checks);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
