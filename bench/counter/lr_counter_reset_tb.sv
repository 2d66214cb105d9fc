// ----------------------------------------------------------------------------
// lr_counter_reset_tb.sv    reset test of the gated counter
// ----------------------------------------------------------------------------
`timescale 1ns / 1ps

module lr_counter_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    logic        fout = 1'b0;
    logic [4:0]  gate_log2 = 5'd7;
    logic [19:0] code;
    logic        valid;

    lr_counter dut (
        .clk       (clk),
        .rst_n     (rst_n),
        .fout      (fout),
        .gate_log2 (gate_log2),
        .code      (code),
        .valid     (valid)
    );

    always #10 clk = ~clk;

    // 10 MHz pulse train, off the clk grid
    always begin
        #94.317 fout = 1'b1;
        #5      fout = 1'b0;
    end

    int  unknown  = 0;
    int  failures = 0;
    int  codes    = 0;
    logic checking = 1'b0;

    task automatic fail(input string what);
        failures = failures + 1;
        if (failures <= 20)
            $display("FAIL at %0.3f ns: %s", $realtime, what);
    endtask

    // Outputs known on every clk edge from the first reset on
    always @(negedge clk) begin
        if (checking && (^{code, valid}) === 1'bx) begin
            unknown = unknown + 1;
            fail($sformatf("unknown output, code %b valid %b", code, valid));
        end
        if (checking && !rst_n && (code !== '0 || valid !== 1'b0))
            fail("output not cleared in reset");
        if (valid === 1'b1)
            codes = codes + 1;
    end

    // Clear without a clk edge
    task automatic assert_reset(input realtime at);
        #(at) rst_n = 1'b0;
        #1;
        checking = 1'b1;
        if ((^{code, valid}) === 1'bx) begin
            unknown = unknown + 1;
            fail("unknown output 1 ns into reset");
        end else if (code !== '0 || valid !== 1'b0) begin
            fail("output not cleared 1 ns into reset");
        end
    endtask

    initial begin
        // power-up state, then reset mid-cycle with fout running
        assert_reset(37.3);
        #200.1 rst_n = 1'b1;

        repeat (3 * 128 + 20) @(negedge clk);

        // reset in the middle of a gate
        assert_reset(63 * 20 + 4.7);
        #83.9 rst_n = 1'b1;

        repeat (2 * 128 + 20) @(negedge clk);

        if (codes < 4)
            fail($sformatf("%0d codes after reset, expected at least 4", codes));
        $display("summary codes %0d unknown %0d failures %0d", codes, unknown, failures);
        $finish;
    end

endmodule
