// ----------------------------------------------------------------------------
// lr_counter.sv    gated counter of fout pulses
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lr_counter (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        fout,
    input  logic [4:0]  gate_log2,
    output logic [19:0] code,
    output logic        valid
);

    localparam int GATE_MIN  = 7;
    localparam int GATE_MAX  = 19;

    logic [1:0]  reset_pipe;
    logic        reset_n;
    logic        toggle;
    logic [2:0]  toggle_sync;
    logic        pulse;
    logic        armed;
    logic [4:0]  gate_bits;
    logic [4:0]  gate_next;
    logic [18:0] gate_mask;
    logic [18:0] cycle;
    logic [19:0] count;
    logic        last;

    // Reset release
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) reset_pipe <= 2'b00;
        else        reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // Toggle on fout
    // The only flop clocked by fout. Each level lasts one fout period, at
    // least 77 ns at 13 MHz, so the synchroniser sees every one.
    always_ff @(posedge fout or negedge reset_n)
        if (!reset_n) toggle <= 1'b0;
        else          toggle <= ~toggle;

    // Synchroniser and edge detect
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) toggle_sync <= 3'b000;
        else          toggle_sync <= {toggle_sync[1:0], toggle};

    assign pulse = toggle_sync[2] ^ toggle_sync[1];

    // Gate length
    always_comb begin
        if (gate_log2 < GATE_MIN)      gate_next = GATE_MIN;
        else if (gate_log2 > GATE_MAX) gate_next = GATE_MAX;
        else                           gate_next = gate_log2;
    end

    always_comb
        for (int bit_index = 0; bit_index < 19; bit_index++)
            gate_mask[bit_index] = bit_index < gate_bits;

    // The first cycle after reset loads the gate length and counts as cycle 0
    // of the first gate, so every gate is exactly 2^gate_bits cycles long.
    assign last = armed && cycle == gate_mask;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            armed     <= 1'b0;
            gate_bits <= 5'(GATE_MIN);
            cycle     <= '0;
        end else begin
            armed <= 1'b1;
            cycle <= last ? '0 : cycle + 1'b1;
            if (!armed || last)
                gate_bits <= gate_next;
        end

    // Count and code
    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            count <= '0;
            code  <= '0;
            valid <= 1'b0;
        end else begin
            valid <= last;
            if (last) begin
                code  <= count + 20'(pulse);
                count <= '0;
            end else begin
                count <= count + 20'(pulse);
            end
        end

endmodule
