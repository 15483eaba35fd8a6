// ANSLO wake-up sequencer

`timescale 1ns / 1ps

module anslo_seq #(
    parameter int CLAMP_CYCLES = 8,
    parameter int READY_CYCLES = 24
) (
    input  logic clk,
    input  logic rst_n,
    input  logic pd,
    output logic en,
    output logic clamp,
    output logic ready
);

    localparam int COUNT_BITS = $clog2(READY_CYCLES);
    localparam logic [COUNT_BITS-1:0] LAST_COUNT = COUNT_BITS'(READY_CYCLES - 1);
    localparam logic [COUNT_BITS-1:0] RELEASE_COUNT = COUNT_BITS'(CLAMP_CYCLES - 1);

    logic awake;
    logic gate_set;
    logic gate_open;
    logic gated_clk;
    logic sync_first;
    logic sync_second;
    logic [COUNT_BITS-1:0] count;
    logic released;
    logic settled;

    // Combine sleep and reset
    assign awake = rst_n & ~pd;

    // Gate the clock
    // The latch is set through its own gate of clk and awake, never by clk on its enable pin,
    // so in sleep only that gate and the AND see the clock. Synthesis takes the kit cells
    // because logic optimisation would fold the set gate into the latch enable.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__nor2b_1 gate_set_cell (.A(clk), .B_N(awake), .Y(gate_set));
    sky130_fd_sc_hd__dlrtp_1 gate_latch (.D(1'b1), .GATE(gate_set), .RESET_B(awake), .Q(gate_open));
    sky130_fd_sc_hd__and2_1 gate_and (.A(clk), .B(gate_open), .X(gated_clk));
`else
    assign gate_set = ~clk & awake;

    always_latch begin
        if (!awake)
            gate_open = 1'b0;
        else if (gate_set)
            gate_open = 1'b1;
    end

    assign gated_clk = clk & gate_open;
`endif

    // Synchronise the wake request
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake) begin
            sync_first <= 1'b0;
            sync_second <= 1'b0;
        end else begin
            sync_first <= 1'b1;
            sync_second <= sync_first;
        end
    end

    // Count cycles after en, holding the last count
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake)
            count <= '0;
        else if (sync_second && count != LAST_COUNT)
            count <= count + 1'b1;
    end

    // Release the clamps, then raise ready
    always_ff @(posedge gated_clk or negedge awake) begin
        if (!awake) begin
            released <= 1'b0;
            settled <= 1'b0;
        end else if (sync_second) begin
            if (count == RELEASE_COUNT)
                released <= 1'b1;
            if (count == LAST_COUNT)
                settled <= 1'b1;
        end
    end

    // Drive the outputs from flops
    assign en = sync_second;
    assign clamp = ~released;
    assign ready = settled;

endmodule
