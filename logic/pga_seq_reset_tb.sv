`timescale 1ns / 1ps

// clk, pd and every flop start unknown until the case asserts pd
module pga_seq_reset_case #(
    parameter int COUNT = 32,
    parameter realtime CLOCK_START = 10.0,
    parameter int PD_EDGE = 0,
    parameter int PD_CYCLES = 1
);

    localparam realtime PERIOD = 20.0;
    localparam realtime DRIVE_DELAY = 1.0;
    localparam realtime SETTLE = 0.2;
    localparam realtime EARLY_PD = 5.0;
    localparam int REPORT_LIMIT = 10;

    logic clk;
    logic pd;
    logic fast;

    pga_seq #(.COUNT(COUNT)) dut (
        .clk,
        .pd,
        .fast
    );

    initial begin
        #CLOCK_START clk = 1'b0;
        forever #(PERIOD / 2) clk = ~clk;
    end

    logic armed = 1'b0;
    logic done = 1'b0;
    int checks = 0;
    int unknowns = 0;

    task automatic check(input string event_name);
        checks++;
        if ($isunknown(fast)) begin
            unknowns++;
            if (unknowns <= REPORT_LIMIT)
                $display("%m: fast %b at %0.1f ns, %s", fast, $realtime, event_name);
        end
    endtask

    // pd is asserted before the clock runs when PD_EDGE is 0, else just after that rising edge
    initial begin
        if (PD_EDGE == 0) begin
            #EARLY_PD;
        end else begin
            repeat (PD_EDGE) @(posedge clk);
            #DRIVE_DELAY;
        end
        pd = 1'b1;
        armed = 1'b1;
        #SETTLE check("pd asserted");

        repeat (PD_CYCLES) @(posedge clk);
        #DRIVE_DELAY pd = 1'b0;
        #SETTLE check("pd released");

        repeat (COUNT + 8) @(posedge clk);
        #SETTLE;

        // Icarus takes an unknown compare as false, so a counter left unknown by reset shows as
        // fast stuck high rather than as x
        checks++;
        if (fast !== 1'b0) begin
            unknowns++;
            $display("%m: fast %b at %0.1f ns, %0d edges after release", fast, $realtime, COUNT + 8);
        end
        done = 1'b1;
    end

    always @(clk)
        if (armed && !done) begin
            #SETTLE;
            check(clk ? "rising edge" : "falling edge");
        end

    // any change of fast, so that an x lasting less than a check interval is seen too
    always @(fast)
        if (armed && !done)
            check("change of fast");

endmodule

module pga_seq_reset_tb #(
    parameter int COUNT = 32
);

    pga_seq_reset_case #(.COUNT(COUNT), .CLOCK_START(50.0), .PD_EDGE(0), .PD_CYCLES(5)) stopped_clock ();
    pga_seq_reset_case #(.COUNT(COUNT), .CLOCK_START(10.0), .PD_EDGE(3), .PD_CYCLES(1)) running_clock ();

    int checks;
    int unknowns;

    initial begin
        wait (stopped_clock.done && running_clock.done);
        checks = stopped_clock.checks + running_clock.checks;
        unknowns = stopped_clock.unknowns + running_clock.unknowns;
        if (stopped_clock.checks == 0 || running_clock.checks == 0) begin
            $display("a reset case made no check");
            unknowns++;
        end
        $display("reset_checks = %0d", checks);
        $display("reset_unknowns = %0d", unknowns);
        $finish;
    end

endmodule
