`timescale 1ns / 1ps

module pga_seq_cosim (
    input  logic clk,
    input  logic pd,
    output logic fast
);

    logic pd_late;

    // pd reaches the sequencer 1 ps late, so that Icarus sees the level pd starts at as an edge;
    // d_cosim sets it before the flops wait for one, and their set is level-sensitive in silicon
    assign #0.001 pd_late = pd;

    pga_seq sequencer (
        .clk,
        .pd(pd_late),
        .fast
    );

endmodule
