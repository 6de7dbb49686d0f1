`timescale 1ns / 1ps

module pga_seq #(
    parameter int COUNT = 32
) (
    input  logic clk,
    input  logic pd,
    output logic fast
);

    localparam int WIDTH = $clog2(COUNT);

    logic [WIDTH-1:0] count;
    logic counting;
    logic gclk;

    // the kit's gate cell is placed by hand, because the flow maps an inferred gate to a wire
    assign counting = fast & ~pd;
    sg13g2_lgcp_1 clock_gate (.GCLK(gclk), .CLK(clk), .GATE(counting));

    // fast is set asynchronously so that power-down reaches the servo without a clock edge
    always_ff @(posedge gclk or posedge pd) begin
        if (pd) begin
            count <= '0;
            fast  <= 1'b1;
        end else begin
            count <= count + 1'b1;
            if (count == WIDTH'(COUNT - 1))
                fast <= 1'b0;
        end
    end

endmodule
