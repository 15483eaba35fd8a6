// Sequencer testbench

`timescale 1ns / 1ps

module anslo_seq_tb;

    localparam real PERIOD = 31.25;
    localparam int CLAMP_CYCLES = 8;
    localparam int READY_CYCLES = 24;
    localparam real WAKE_LIMIT = 1000.0;
    localparam real TOLERANCE = 0.001;
    localparam real RUN_LIMIT = 100000.0;

    logic clk = 1'b0;
    logic clock_running = 1'b1;
    logic rst_n = 1'b1;
    logic pd;
    logic en;
    logic clamp;
    logic ready;

    int failures = 0;
    int checks = 0;
    int en_rises = 0;
    int clamp_falls = 0;
    int ready_rises = 0;
    int gated_edges = 0;
    real en_time;
    real clamp_time;
    real ready_time;

    logic gated_clk;
    logic gate_open;
    logic sync_first;
    logic sync_second;
    logic [$clog2(READY_CYCLES)-1:0] count;

    // Run the RTL, or the routed netlist under ROUTED
    // The routed netlist has no parameters, and its state sits on the kit cells' pins, named
    // after the RTL's gate instances and registers.
`ifdef ROUTED
    anslo_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .en(en),
        .clamp(clamp),
        .ready(ready)
    );

    assign gated_clk = dut.gate_and.X;
    assign gate_open = dut.gate_latch.Q;
    assign sync_first = dut.\sync_first$_DFF_PN0_ .Q;
    assign sync_second = dut.\sync_second$_DFF_PN0_ .Q;
    assign count = {dut.\count[4]$_DFFE_PN0P_ .Q, dut.\count[3]$_DFFE_PN0P_ .Q,
                    dut.\count[2]$_DFFE_PN0P_ .Q, dut.\count[1]$_DFFE_PN0P_ .Q,
                    dut.\count[0]$_DFFE_PN0P_ .Q};
`else
    anslo_seq #(
        .CLAMP_CYCLES(CLAMP_CYCLES),
        .READY_CYCLES(READY_CYCLES)
    ) dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .en(en),
        .clamp(clamp),
        .ready(ready)
    );

    assign gated_clk = dut.gated_clk;
    assign gate_open = dut.gate_open;
    assign sync_first = dut.sync_first;
    assign sync_second = dut.sync_second;
    assign count = dut.count;
`endif

    // Run the 32 MHz clock
    always #(PERIOD / 2) if (clock_running) clk = ~clk;

    // Record output edges
    always @(posedge en) begin
        en_rises++;
        en_time = $realtime;
    end

    always @(negedge clamp) begin
        clamp_falls++;
        clamp_time = $realtime;
    end

    always @(posedge ready) begin
        ready_rises++;
        ready_time = $realtime;
    end

    always @(posedge gated_clk) gated_edges++;

    task automatic check(input string name, input bit condition);
        checks++;
        if (!condition) begin
            failures++;
            $display("FAIL at %.3f ns: %s", $realtime, name);
        end
    endtask

    task automatic check_time(input string name, input real measured, input real expected);
        check($sformatf("%s at %.3f ns, expected %.3f ns", name, measured, expected),
              measured > expected - TOLERANCE && measured < expected + TOLERANCE);
    endtask

    // Check the sleep state a moment after a request
    task automatic check_asleep(input string name);
        #0.1;
        check({name, ": en low"}, en === 1'b0);
        check({name, ": clamp high"}, clamp === 1'b1);
        check({name, ": ready low"}, ready === 1'b0);
        check({name, ": synchroniser cleared"}, sync_first === 1'b0 && sync_second === 1'b0);
        check({name, ": counter cleared"}, count === '0);
        check({name, ": clock gate closed"}, gate_open === 1'b0);
    endtask

    // Wait until a point inside the clock period after a rising edge
    task automatic after_rising_edge(input real delay);
        @(posedge clk);
        #(delay);
    endtask

    // Release pd and check the whole sequence from its first step
    task automatic wake_and_check(input string name);
        real fall_time;
        real first_edge;
        en_rises = 0;
        clamp_falls = 0;
        ready_rises = 0;
        pd = 1'b0;
        fall_time = $realtime;
        @(posedge clk);
        first_edge = $realtime;

        fork
            wait (ready === 1'b1);
            #(2 * WAKE_LIMIT);
        join_any
        disable fork;
        #(2 * PERIOD);

        check({name, ": ready rose"}, ready === 1'b1);
        check({name, ": one edge on each output"}, en_rises == 1 && clamp_falls == 1 && ready_rises == 1);
        check_time({name, ": en"}, en_time, first_edge + PERIOD);
        check_time({name, ": clamp"}, clamp_time, first_edge + (1 + CLAMP_CYCLES) * PERIOD);
        check_time({name, ": ready"}, ready_time, first_edge + (1 + READY_CYCLES) * PERIOD);
        check({name, ": ready within 1 us of pd"}, ready_time - fall_time < WAKE_LIMIT);
        check({name, ": counter holds its last count"}, count == READY_CYCLES - 1);
        $display("%s: en %.2f ns, clamp %.2f ns, ready %.2f ns after pd fell",
                 name, en_time - fall_time, clamp_time - fall_time, ready_time - fall_time);
    endtask

    // Raise pd a given number of cycles after en, then wake again
    task automatic interrupt_at_count(input int cycles);
        string name;
        name = $sformatf("pd at count %0d", cycles);
        pd = 1'b1;
        #(4 * PERIOD);
        after_rising_edge(1.0);
        pd = 1'b0;
        wait (en === 1'b1);
        repeat (cycles) @(posedge gated_clk);
        #7.0;
        check({name, ": counter reached"}, count == cycles);
        pd = 1'b1;
        check_asleep(name);
        #(3 * PERIOD);
        check({name, ": outputs held in sleep"}, en === 1'b0 && clamp === 1'b1 && ready === 1'b0);
        after_rising_edge(1.0);
        wake_and_check(name);
    endtask

    // End a run that hangs
    // A netlist that never raises en would leave the wait for it running forever.
    initial begin
        #(RUN_LIMIT);
        check($sformatf("run finished within %.0f ns", RUN_LIMIT), 1'b0);
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        $display("sequencer testbench");

        // Start asleep
        // pd is driven after time zero so that the flops see the edge of their asynchronous clear.
        #1.0;
        pd = 1'b1;
        #(5 * PERIOD);
        gated_edges = 0;
        #(10 * PERIOD);
        check("sleep: no gated clock edge", gated_edges == 0);
        check("sleep: outputs", en === 1'b0 && clamp === 1'b1 && ready === 1'b0);

        // Wake normally
        $display("case: normal wake");
        after_rising_edge(1.0);
        wake_and_check("normal wake");

        // Pulse pd for 10 ns inside the clock's low phase
        $display("case: 10 ns pd pulse between clock edges");
        @(negedge clk);
        #2.0;
        pd = 1'b1;
        check_asleep("10 ns pulse");
        #9.9;
        check("10 ns pulse: no clock edge during the pulse", clk === 1'b0);
        wake_and_check("10 ns pulse");

        // Pulse pd for 10 ns inside the clock's high phase
        $display("case: 10 ns pd pulse in the clock's high phase");
        after_rising_edge(2.0);
        pd = 1'b1;
        check_asleep("10 ns high-phase pulse");
        #9.9;
        wake_and_check("10 ns high-phase pulse");

        // Pulse pd while the clock is gated
        $display("case: pd pulse while the clock is gated");
        pd = 1'b1;
        check_asleep("gated pulse");
        #(4 * PERIOD);
        after_rising_edge(2.0);
        gated_edges = 0;
        pd = 1'b0;
        #10.0;
        pd = 1'b1;
        check_asleep("gated pulse, pd high again");
        #(4 * PERIOD);
        check("gated pulse: no gated edge", gated_edges == 0);
        check("gated pulse: en stayed low", en === 1'b0);
        after_rising_edge(1.0);
        wake_and_check("after gated pulse");

        // Pulse pd with the clock stopped
        $display("case: pd pulse with the clock stopped");
        @(negedge clk);
        clock_running = 1'b0;
        #5.0;
        pd = 1'b1;
        check_asleep("stopped clock");
        #10.0;
        pd = 1'b0;
        #(4 * PERIOD);
        check("stopped clock: outputs stay asleep", en === 1'b0 && clamp === 1'b1 && ready === 1'b0);
        pd = 1'b1;
        #(2 * PERIOD);
        clock_running = 1'b1;
        after_rising_edge(1.0);
        wake_and_check("after stopped clock");

        // Interrupt the sequence at counts 3, 8 and 20
        $display("case: pd rising at counts 3, 8 and 20");
        interrupt_at_count(3);
        interrupt_at_count(8);
        interrupt_at_count(20);

        // Reset in the middle of the sequence
        $display("case: rst_n low mid-sequence");
        pd = 1'b1;
        #(4 * PERIOD);
        after_rising_edge(1.0);
        pd = 1'b0;
        wait (en === 1'b1);
        repeat (5) @(posedge gated_clk);
        #7.0;
        rst_n = 1'b0;
        check_asleep("rst_n mid-sequence");
        #(3 * PERIOD);
        check("rst_n mid-sequence: no gated edge held", gate_open === 1'b0);
        after_rising_edge(1.0);
        rst_n = 1'b1;
        pd = 1'b1;
        #0.1;
        check("rst_n released into sleep: outputs", en === 1'b0 && clamp === 1'b1 && ready === 1'b0);
        #(2 * PERIOD);
        after_rising_edge(1.0);
        wake_and_check("after rst_n");

        // Wake with pd falling just before a rising edge
        $display("case: pd falling 1 ns before a rising edge");
        pd = 1'b1;
        #(4 * PERIOD);
        after_rising_edge(PERIOD - 1.0);
        wake_and_check("late in the period");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
