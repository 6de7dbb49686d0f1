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
    logic clock_on = 1'b1;
    logic pd;
    logic fast;

    pga_seq #(.COUNT(COUNT)) dut (
        .clk,
        .pd,
        .fast
    );

    // a clock that can stop at either level and resumes in phase
    initial forever begin
        #(PERIOD / 2);
        if (clock_on)
            clk = ~clk;
    end

    // reference model: set while pd is 1, cleared on the COUNT-th rising edge with pd at 0
    logic model_fast = 1'b1;
    int model_count = 0;
    int model_edges = 0;

    always @(posedge pd) begin
        model_fast = 1'b1;
        model_count = 0;
    end

    always @(posedge clk)
        if (pd === 1'b0 && model_fast) begin
            model_count++;
            model_edges++;
            if (model_count == COUNT)
                model_fast = 1'b0;
        end

    // measured from the design alone
    int edges_since_release = 0;
    int fall_edge = -1;

    always @(negedge pd) begin
        edges_since_release = 0;
        fall_edge = -1;
    end

    always @(posedge clk)
        if (pd === 1'b0)
            edges_since_release++;

    always @(negedge fast)
        if (pd === 1'b0 && fall_edge < 0)
            fall_edge = edges_since_release;

    // the gate cell must pass exactly the counted edges
    int gated_edges = 0;
    int gated_seen = 0;
    int model_seen = 0;

    always @(posedge dut.clock_gate.GCLK)
        gated_edges++;

    int checks = 0;
    int failures = 0;
    logic checking = 1'b0;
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
        checks++;
        if (gated_edges - gated_seen != model_edges - model_seen)
            fail($sformatf("%s, gated clock gave %0d edges since the last check, model %0d", event_name,
                           gated_edges - gated_seen, model_edges - model_seen));
        gated_seen = gated_edges;
        model_seen = model_edges;
    endtask

    // checks after every clock edge and every change of pd
    always @(clk)
        if (checking) begin
            #SETTLE;
            compare(clk ? "rising edge" : "falling edge");
        end

    always @(pd)
        if (checking) begin
            #SETTLE;
            compare(pd ? "pd rising" : "pd falling");
        end

    // one clock cycle with pd from the control register
    task automatic cycle(input logic pd_next);
        @(posedge clk);
        #DRIVE_DELAY pd = pd_next;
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

    // pd changed at a time after a rising edge, in either phase of the clock
    task automatic drive_after_edge(input logic level, input realtime offset);
        @(posedge clk);
        #offset pd = level;
    endtask

    // a pd pulse of width ns starting offset ns after a rising edge, once edges edges have passed since release
    task automatic glitch(input int edges, input realtime offset, input realtime width, input string case_name);
        hold(1'b1, 2);
        hold(1'b0, edges);
        drive_after_edge(1'b1, offset);
        #width pd = 1'b0;
        repeat (COUNT + 4) @(posedge clk);
        expect_fall(case_name);
    endtask

    // after a whole count, the clock stops at level, then pd is asserted without it
    task automatic stopped_clock(input logic level, input string case_name);
        hold(1'b1, 2);
        full_count({case_name, ", count before the stop"});
        if (level)
            @(posedge clk);
        else
            @(negedge clk);
        #DRIVE_DELAY clock_on = 1'b0;
        #(10 * PERIOD) compare({case_name, ", clock stopped"});
        pd = 1'b1;
        #(5 * PERIOD) compare({case_name, ", power-down without clock"});
        if (clk !== level)
            fail($sformatf("%s, the clock did not stay at %b", case_name, level));
        clock_on = 1'b1;
        hold(1'b1, 3);
        full_count({case_name, ", count after the clock resumed"});
    endtask

    initial begin
        int high;
        int low;
        realtime release_offsets[6] = '{1.0, 5.0, 9.0, 11.0, 15.0, 19.0};
        realtime glitch_offsets[4] = '{3.0, 7.5, 13.0, 17.5};
        int glitch_edges[4] = '{1, COUNT / 2, COUNT - 1, COUNT + 4};

        // long power-down from the start; the gated clock's edges from unknown before it are not counted
        @(posedge clk);
        #DRIVE_DELAY pd = 1'b1;
        #SETTLE gated_edges = 0;
        compare("first pd");
        checking = 1'b1;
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

        // release in the high phase (1, 5, 9 ns after the rising edge) and in the low phase (11, 15, 19 ns);
        // the first rising edge after the release is the first counted one
        foreach (release_offsets[i]) begin
            hold(1'b1, 3);
            drive_after_edge(1'b0, release_offsets[i]);
            repeat (COUNT + 4) @(posedge clk);
            expect_fall($sformatf("release %0.1f ns after a rising edge", release_offsets[i]));
        end

        // A pd pulse of 1 to 5 ns is a power-down like any other, because pd acts on the analog blocks
        // without waiting for clk: fast is 1 from the pulse's start, the count restarts, and fast falls on
        // the COUNT-th rising edge after the pulse ends. A rising edge inside the pulse is not counted.
        // Pulses start in the high phase, across the falling edge, in the low phase and across the rising
        // edge, while counting and after the count, and never end within 0.5 ns of an edge.
        foreach (glitch_edges[i])
            foreach (glitch_offsets[j])
                for (int width = 1; width <= 5; width++)
                    glitch(glitch_edges[i], glitch_offsets[j], width,
                           $sformatf("%0d ns pd pulse %0.1f ns after rising edge %0d", width, glitch_offsets[j],
                                     glitch_edges[i]));

        // clock stopped after the count, then a power-down while it stands
        stopped_clock(1'b1, "clock stopped high");
        stopped_clock(1'b0, "clock stopped low");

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
