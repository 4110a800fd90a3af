// twiga_ctrl with every phase four times longer, the reference run of the settling residual

`timescale 1ns/1ps

module twiga_ctrl_paced (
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

    twiga_ctrl #(.PACE(4)) paced (.*);

endmodule
