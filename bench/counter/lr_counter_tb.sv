// ----------------------------------------------------------------------------
// lr_counter_tb.sv    self-checking testbench of the gated counter
// ----------------------------------------------------------------------------
// Every delay is in units of 10 fs. clk edges fall on whole multiples of
// 10 ns and fout rises only on odd units, so no fout edge meets a clk edge
// and the order of events in this zero-delay simulation is defined.
`timescale 10fs / 10fs

module lr_counter_tb;

    localparam longint NS          = 100_000;
    localparam longint HALF_CLOCK  = 10 * NS;
    localparam longint PULSE_WIDTH = 5 * NS;
    localparam int     HISTORY     = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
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

    always #(HALF_CLOCK) clk = ~clk;

    // ------------------------------------------------------------------------
    // Pulse train
    // ------------------------------------------------------------------------
    longint period_units = 0;
    longint jitter_units = 0;
    longint next_rise    = 1_234_567;
    integer seed         = 20261;
    integer draw;

    always begin
        if (period_units == 0) begin
            @(negedge clk);
        end else begin
            draw = $dist_normal(seed, 0, 1000);
            next_rise = next_rise + period_units + (jitter_units * draw) / 1000;
            if (next_rise % 2 == 0)
                next_rise = next_rise + 1;
            if (next_rise < $time + 1)
                next_rise = $time + 1 + ($time % 2);
            #(next_rise - $time) fout = 1'b1;
            #(PULSE_WIDTH) fout = 1'b0;
        end
    end

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------
    // A pulse whose fout edge falls between clk edges k-1 and k is counted
    // in the code that valid presents after edge V when k <= V - 2.
    longint fout_edges = 0;
    longint edge_index = 0;
    longint edges_before [HISTORY];
    logic [4:0] gate_at_edge;

    always @(posedge fout) fout_edges = fout_edges + 1;


    function automatic longint gate_cycles(input logic [4:0] setting);
        if (setting < 7)
            return 128;
        if (setting > 19)
            return 1 << 19;
        return 1 << setting;
    endfunction

    // ------------------------------------------------------------------------
    // Checker
    // ------------------------------------------------------------------------
    int codes          = 0;
    int codes_differ   = 0;
    int unknown        = 0;
    int failures       = 0;
    int case_codes     = 0;
    int case_differ    = 0;
    int case_failures  = 0;
    int reported       = 0;

    logic   checking      = 1'b0;
    logic   running       = 1'b0;
    logic   first_code    = 1'b0;
    logic   missing       = 1'b0;
    logic   valid_before  = 1'b0;
    longint release_edge  = -1;
    longint window_start  = 0;
    longint expected_edge = 0;
    longint last_valid    = 0;
    logic [19:0] held_code = '0;
    string  case_name     = "start";

    task automatic fail(input string what);
        failures      = failures + 1;
        case_failures = case_failures + 1;
        if (reported < 40) begin
            reported = reported + 1;
            $display("FAIL %s at edge %0d: %s", case_name, edge_index, what);
        end
    endtask

    // internal reset releases on the second clk edge after rst_n rises
    always @(posedge rst_n) release_edge = edge_index + 2;

    always @(negedge rst_n) begin
        running    = 1'b0;
        first_code = 1'b0;
        checking   = 1'b1;
    end

    always @(posedge clk) begin
        edge_index = edge_index + 1;
        edges_before[edge_index % HISTORY] = fout_edges;
        gate_at_edge = gate_log2;

        if (rst_n && edge_index == release_edge) begin
            window_start = edges_before[edge_index % HISTORY];
        end else if (rst_n && edge_index == release_edge + 1) begin
            expected_edge = release_edge + gate_cycles(gate_at_edge);
            running       = 1'b1;
            first_code    = 1'b1;
            missing       = 1'b0;
            held_code     = '0;
        end
    end

    always @(negedge clk) begin
        // $isunknown on this concatenation inside the condition read true
        // with every bit at 0 in Icarus 13, so the reduction is compared.
        if (checking && (^{code, valid}) === 1'bx) begin
            unknown = unknown + 1;
            fail($sformatf("unknown output, code %b valid %b", code, valid));
        end

        if (checking && !rst_n) begin
            if (valid !== 1'b0 || code !== '0)
                fail("output not cleared in reset");
        end else if (running) begin
            if (valid === 1'b1) begin
                codes      = codes + 1;
                case_codes = case_codes + 1;
                $display("code %s %0d", case_name, code);
                if (valid_before)
                    fail("valid high for two cycles");
                if (edge_index != expected_edge)
                    fail($sformatf("valid after edge %0d, expected %0d", edge_index, expected_edge));
                if (code !== 20'(edges_before[(edge_index - 2) % HISTORY] - window_start)) begin
                    codes_differ = codes_differ + 1;
                    case_differ  = case_differ + 1;
                    fail($sformatf("code %0d, %0d pulses in the gate", code,
                                   edges_before[(edge_index - 2) % HISTORY] - window_start));
                end
                window_start  = edges_before[(edge_index - 2) % HISTORY];
                expected_edge = edge_index + gate_cycles(gate_at_edge);
                last_valid    = edge_index;
                held_code     = code;
                first_code    = 1'b0;
                missing       = 1'b0;
            end else begin
                if (code !== held_code)
                    fail("code changed without valid");
                if (edge_index > expected_edge && !missing) begin
                    missing = 1'b1;
                    fail("no code at the end of the gate");
                end
            end
        end
        valid_before = valid === 1'b1;
    end

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------
    // One line a case: name, period and rms jitter in units of 10 fs,
    // gate_log2, codes to check, gate_log2 to set in the middle of the second
    // gate (-1 for none), and 1 to assert reset in the middle of the second
    // gate.
    task automatic pulse_reset(input int cycles);
        @(negedge clk);
        #(3 * NS) rst_n = 1'b0;
        repeat (cycles) @(negedge clk);
        #(7 * NS) rst_n = 1'b1;
    endtask

    task automatic wait_codes(input int target, input longint limit);
        longint waited = 0;
        while (case_codes < target && waited < limit) begin
            @(negedge clk);
            waited = waited + 1;
        end
        if (case_codes < target)
            fail($sformatf("%0d of %0d codes before the case's limit", case_codes, target));
    endtask

    int     file;
    int     fields;
    string  cases_path;
    string  name;
    longint period;
    longint jitter;
    int     setting;
    int     count;
    int     change_to;
    int     reset_mid;
    longint limit;

    initial begin
        if (!$value$plusargs("cases=%s", cases_path)) begin
            $display("ERROR no +cases= file");
            $finish;
        end
        file = $fopen(cases_path, "r");
        if (file == 0) begin
            $display("ERROR cannot open %s", cases_path);
            $finish;
        end

        repeat (3) @(negedge clk);

        while (!$feof(file)) begin
            fields = $fscanf(file, "%s %d %d %d %d %d %d\n", name, period, jitter, setting, count,
                             change_to, reset_mid);
            if (fields != 7) begin
                if (!$feof(file) || fields > 0)
                    $display("ERROR unreadable case line after %s", case_name);
                break;
            end

            rst_n         = 1'b1;
            case_name     = name;
            case_codes    = 0;
            case_differ   = 0;
            case_failures = 0;
            period_units  = period;
            jitter_units  = jitter;
            gate_log2     = setting[4:0];
            limit         = 4 * gate_cycles(setting[4:0]) + 64;
            pulse_reset(4);

            wait_codes(1, limit);
            if (change_to >= 0 || reset_mid) begin
                repeat (gate_cycles(setting[4:0]) / 2) @(negedge clk);
                if (change_to >= 0)
                    gate_log2 = change_to[4:0];
                if (reset_mid)
                    pulse_reset(3);
            end
            wait_codes(count, count * (limit + 4 * gate_cycles(change_to[4:0])));

            $display("case %s codes %0d differ %0d failures %0d", case_name, case_codes,
                     case_differ, case_failures);
        end
        $fclose(file);

        $display("summary codes %0d differ %0d unknown %0d failures %0d", codes, codes_differ,
                 unknown, failures);
        $finish;
    end

endmodule
