`timescale 1ns / 1ps

module pga_seq_tb #(
    parameter int COUNT = 32
);

    localparam realtime PERIOD = 20.0;
    localparam int RANDOM_SEQUENCES = 4;
    localparam int RANDOM_SEGMENTS = 40;
    localparam int REPORT_LIMIT = 20;

    // pd leaves the control register 1 ns after the clock edge, and every check looks 0.2 ns after its event
    localparam realtime DRIVE_DELAY = 1.0;
    localparam realtime SETTLE = 0.2;

    logic clk = 1'b0;
    logic pd;
    logic fast;

    pga_seq #(.COUNT(COUNT)) dut (
        .clk,
        .pd,
        .fast
    );

    always #(PERIOD / 2) clk = ~clk;

    // reference model
    logic model_fast = 1'b1;
    int model_count = 0;

    // measured from the design alone
    int edges_since_release = 0;
    int fall_edge = -1;
    logic last_fast;

    // the gate cell must pass exactly the counted edges
    int gated_edges = 0;
    int gated_seen = 0;

    always @(posedge dut.clock_gate.GCLK)
        gated_edges++;

    int checks = 0;
    int failures = 0;
    int seed = 7;
    int interrupt_edges[8] = '{1, 2, 3, COUNT / 2, COUNT - 2, COUNT - 1, COUNT, COUNT + 1};

    task automatic fail(input string what);
        failures++;
        if (failures <= REPORT_LIMIT)
            $display("mismatch at %0.1f ns: %s", $realtime, what);
    endtask

    task automatic compare(input string event_name);
        checks++;
        if (fast !== model_fast)
            fail($sformatf("%s, fast %b, model %b", event_name, fast, model_fast));
    endtask

    task automatic compare_gate(input int expected);
        checks++;
        if (gated_edges - gated_seen != expected)
            fail($sformatf("gated clock gave %0d edges in the cycle, model %0d",
                           gated_edges - gated_seen, expected));
        gated_seen = gated_edges;
    endtask

    // one clock cycle: rising edge, pd from the control register, falling edge
    task automatic cycle(input logic pd_next);
        int counted;

        @(posedge clk);
        counted = 0;
        if (pd === 1'b0) begin
            edges_since_release++;
            if (model_fast) begin
                counted = 1;
                model_count++;
                if (model_count == COUNT)
                    model_fast = 1'b0;
            end
        end
        #SETTLE;
        compare("rising edge");
        compare_gate(counted);
        if (last_fast === 1'b1 && fast === 1'b0 && fall_edge < 0)
            fall_edge = edges_since_release;
        last_fast = fast;

        #(DRIVE_DELAY - SETTLE);
        if (pd !== pd_next) begin
            pd = pd_next;
            if (pd) begin
                model_fast = 1'b1;
                model_count = 0;
            end else begin
                edges_since_release = 0;
                fall_edge = -1;
            end
            #SETTLE;
            compare(pd ? "pd rising" : "pd falling");
            last_fast = fast;
        end

        @(negedge clk);
        #SETTLE;
        compare("falling edge");
        last_fast = fast;
    endtask

    task automatic hold(input logic level, input int cycles);
        repeat (cycles) cycle(level);
    endtask

    // fast must fall on exactly the COUNT-th rising edge after release
    task automatic expect_fall(input string case_name);
        checks++;
        if (fall_edge != COUNT)
            fail($sformatf("%s, fast fell on rising edge %0d after release, expected %0d",
                           case_name, fall_edge, COUNT));
    endtask

    task automatic full_count(input string case_name);
        hold(1'b0, COUNT + 4);
        expect_fall(case_name);
    endtask

    initial begin
        int high;
        int low;

        // long power-down from the start
        @(posedge clk);
        #DRIVE_DELAY pd = 1'b1;
        #SETTLE compare("first pd");
        last_fast = fast;
        gated_seen = gated_edges;
        hold(1'b1, 200);
        full_count("release after 200 cycles");

        // short power-downs, down to one cycle
        for (int length = 1; length <= 4; length++) begin
            hold(1'b1, length);
            full_count($sformatf("release after %0d cycles", length));
        end

        // pd asserted just after the given counted edge, then released for a whole count
        foreach (interrupt_edges[i]) begin
            hold(1'b1, 2);
            hold(1'b0, interrupt_edges[i]);
            hold(1'b1, i % 2 + 1);
            full_count($sformatf("release after pd at count %0d", interrupt_edges[i]));
        end

        // fixed-seed random sequences
        for (int sequence_index = 0; sequence_index < RANDOM_SEQUENCES; sequence_index++) begin
            for (int segment = 0; segment < RANDOM_SEGMENTS; segment++) begin
                high = ($unsigned($random(seed)) % 4 == 0) ? 10 + $unsigned($random(seed)) % 60
                                                           : 1 + $unsigned($random(seed)) % 3;
                low = 1 + $unsigned($random(seed)) % (COUNT + 8);
                hold(1'b1, high);
                hold(1'b0, low);
            end
            hold(1'b1, 1);
            full_count($sformatf("end of random sequence %0d", sequence_index));
        end

        if (checks == 0) begin
            $display("no check was made");
            failures++;
        end
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
