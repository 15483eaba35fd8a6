// Sequencer reset test

`timescale 1ns / 1ps

module anslo_seq_reset_tb;

    localparam real PERIOD = 31.25;

    logic clk = 1'b0;
    logic rst_n;
    logic pd;
    logic en;
    logic clamp;
    logic ready;

    logic [2:0] unknown = '0;
    int samples = 0;

    anslo_seq dut (
        .clk(clk),
        .rst_n(rst_n),
        .pd(pd),
        .en(en),
        .clamp(clamp),
        .ready(ready)
    );

    always #(PERIOD / 2) clk = ~clk;

    // Sample every output on each clock edge once reset has been applied
    task automatic sample();
        samples++;
        if ($isunknown(en)) unknown[0] = 1'b1;
        if ($isunknown(clamp)) unknown[1] = 1'b1;
        if ($isunknown(ready)) unknown[2] = 1'b1;
    endtask

    initial begin
        $display("sequencer reset test");

        // Apply reset with pd low and the clock running
        #3.0;
        pd = 1'b0;
        rst_n = 1'b0;
        #0.1;
        sample();
        repeat (4) begin
            @(clk);
            sample();
        end
        $display("reset applied: en %b, clamp %b, ready %b", en, clamp, ready);

        // Release reset and run through a whole wake
        @(posedge clk);
        #7.0;
        rst_n = 1'b1;
        repeat (2 * 40) begin
            @(clk);
            #0.1;
            sample();
        end
        $display("after release: en %b, clamp %b, ready %b", en, clamp, ready);

        // Sleep and wake once more
        pd = 1'b1;
        #0.1;
        sample();
        repeat (8) begin
            @(clk);
            sample();
        end
        pd = 1'b0;
        repeat (2 * 40) begin
            @(clk);
            #0.1;
            sample();
        end
        $display("after a second wake: en %b, clamp %b, ready %b", en, clamp, ready);

        $display("samples = %0d", samples);
        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
