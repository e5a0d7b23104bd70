`timescale 1ns / 1ps

// trim search around the model: each case sets the model, runs a whole search and compares
// its result with the window that the model's own equations give
module logic_bench_tb;

    localparam real PERIOD = 20.0;
    localparam int WAIT_CYCLES = 1250;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic [15:0] q;
    logic        we, rf, busy, done, fail, edge_found;
    logic [3:0]  a, trim, code;
    logic [15:0] d;
    int          failures = 0;
    int          checks = 0;

    trim_search #(.WAIT_CYCLES(WAIT_CYCLES)) search (.*);
    bogbean_latch_model macro (.CLK(clk), .WE(we), .RF(rf), .A(a), .D(d), .TRIM(trim), .Q(q));

    always #(PERIOD / 2) clk = ~clk;

    function automatic logic [15:0] pattern(input int swapped, input int r);
        return ((r < 8) ^ swapped) ? 16'hffff : 16'h0000;
    endfunction

    // a code passes when every cell reads back in both sweeps, at the shortest and the longest
    // age a read of the sweep can have; bit 1 marks a code whose answer depends on the age
    function automatic logic [1:0] expected_pass(input int c);
        real shortest, longest, level_short, level_long;
        int pass_short, pass_long;
        logic [15:0] word;
        logic one;
        shortest = WAIT_CYCLES * PERIOD * 1.0e-9;
        longest = shortest + (16 + 256 + 2) * PERIOD * 1.0e-9;
        pass_short = 1;
        pass_long = 1;
        for (int s = 0; s < 2; s++) begin
            for (int r = 0; r < 16; r++) begin
                word = pattern(s, r);
                for (int b = 0; b < 16; b++) begin
                    one = word[b];
                    level_short = one ? macro.decayed(macro.v_one, shortest, macro.leak_scale[r][b]) : 0.0;
                    level_long = one ? macro.decayed(macro.v_one, longest, macro.leak_scale[r][b]) : 0.0;
                    if ((macro.sense_current(level_short, c, b) > 0.0) != one) pass_short = 0;
                    if ((macro.sense_current(level_long, c, b) > 0.0) != one) pass_long = 0;
                end
            end
        end
        return {pass_short != pass_long, pass_short[0]};
    endfunction

    task automatic run_case(input string name);
        int low, high, found, any_ambiguous, want_code, want_fail, want_edge;
        logic [1:0] verdict;
        found = 0;
        any_ambiguous = 0;
        low = 0;
        high = 0;
        for (int c = 0; c < 16; c++) begin
            verdict = expected_pass(c);
            if (verdict[0]) begin
                if (!found) low = c;
                high = c;
                found = 1;
            end
            if (verdict[1]) any_ambiguous = 1;
        end
        want_fail = !found;
        want_edge = found && (low == 0 || high == 15);
        want_code = found ? (low + high + 1) / 2 : 0;

        @(posedge clk);
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        wait (done);
        @(negedge clk);

        checks++;
        if (any_ambiguous) begin
            failures++;
            $display("case %s: FAIL, the expected window depends on the age of the read", name);
        end else if (fail !== want_fail[0] || edge_found !== want_edge[0] || (found && code !== want_code[3:0])) begin
            failures++;
            $display("case %s: FAIL, window %0d to %0d expected code %0d fail %0d edge %0d, got code %0d fail %0b edge %0b",
                     name, low, high, want_code, want_fail, want_edge, code, fail, edge_found);
        end else begin
            $display("case %s: pass, window %0d to %0d, code %0d fail %0b edge %0b", name, low, high, code, fail, edge_found);
        end
    endtask

    task automatic defaults();
        macro.v_one = macro.V_ONE;
        macro.unit_ratio = macro.UNIT_RATIO;
        macro.data_units = macro.DATA_UNITS;
        for (int b = 0; b < 16; b++) begin
            macro.v_osn[b] = 0.0;
            macro.v_osp[b] = 0.0;
            for (int r = 0; r < 16; r++) macro.leak_scale[r][b] = 1.0;
        end
    endtask

    initial begin
        #25 rst_n = 1'b1;

        defaults();
        run_case("middle");

        // no data-side units and a small offset toward '0' in every column: code 0 passes
        defaults();
        macro.data_units = 0;
        for (int b = 0; b < 16; b++) macro.v_osn[b] = 0.01;
        run_case("touches_code_0");

        // a small unit: the aged '1' outweighs the largest code
        defaults();
        macro.unit_ratio = 0.04;
        run_case("touches_code_15");

        // a written '1' too weak to tell from a '0'
        defaults();
        macro.v_one = 0.3;
        run_case("no_passing_code");

        // one leaky cell in row 12, a '1' only in the swapped sweep
        defaults();
        macro.leak_scale[12][5] = 4.0;
        run_case("weak_one_in_upper_rows");

        // a column whose offset favours '1'
        defaults();
        macro.v_osp[9] = -0.05;
        run_case("column_offset");

        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
