`timescale 1ns / 1ps

// the model at one corner, its parameters set by defparam from the block simulations
module model_tb;

    parameter int  CODE = 7;
    parameter real SIGMA_VOSN = 0.0;
    parameter real SIGMA_VOSP = 0.0;
    parameter int  SEED = 11;
    parameter int  POWER_INTERVALS = 4;
    parameter int  RECORD_PASSES = 8;

    localparam real PERIOD = 20.0;
    localparam real REFRESH_INTERVAL = 25000.0;
    localparam int  RECORDS = 9;

    logic        clk = 1'b0;
    logic        clock_on = 1'b0;
    logic        rst_n = 1'b0;
    logic        start = 1'b0;
    logic        searching = 1'b0;
    logic [15:0] q;
    logic        search_we, search_rf, busy, done, fail, edge_found;
    logic [3:0]  search_a, search_trim, code;
    logic [15:0] search_d;
    logic        we = 1'b0, rf = 1'b0;
    logic [3:0]  a = '0, trim = '0;
    logic [15:0] d = '0;
    int          seed = SEED;

    trim_search search (.clk(clk), .rst_n(rst_n), .start(start), .q(q), .we(search_we), .rf(search_rf),
                        .a(search_a), .d(search_d), .trim(search_trim), .busy(busy), .done(done),
                        .fail(fail), .edge_found(edge_found), .code(code));
    bogbean_latch_model macro (.CLK(clk), .WE(searching ? search_we : we), .RF(searching ? search_rf : rf),
                               .A(searching ? search_a : a), .D(searching ? search_d : d),
                               .TRIM(searching ? search_trim : trim), .Q(q));

    always #(PERIOD / 2) if (clock_on || clk) clk = ~clk;

    // one macro cycle from the tb, inputs set half a cycle ahead of the edge
    task automatic command(input logic write, input logic refresh, input int row, input logic [15:0] word);
        we = write;
        rf = refresh;
        a = row;
        d = word;
        clock_on = 1'b1;
        @(posedge clk);
        clock_on = 1'b0;
        @(negedge clk);
    endtask

    task automatic idle_until(input real time_ns);
        clock_on = 1'b0;
        if ($realtime < time_ns) #(time_ns - $realtime);
    endtask

    function automatic real normal();
        return $dist_normal(seed, 0, 1000000) * 1.0e-6;
    endfunction

    // access, RWL to Q, of a read whose Q word differs from the last one
    task automatic access(input int row, input logic [15:0] expected, output real access_ns);
        real edge_time;
        we = 1'b0;
        rf = 1'b0;
        a = row;
        clock_on = 1'b1;
        @(posedge clk);
        edge_time = $realtime;
        clock_on = 1'b0;
        fork
            @(q);
            #(2 * PERIOD);
        join_any
        disable fork;
        // a read whose Q did not change is a misread here, and the bench fails on it
        access_ns = (q === expected && $realtime - edge_time < 2 * PERIOD)
                    ? $realtime - edge_time - macro.T_RWL * 1.0e9 : -1.0;
        #(3 * PERIOD);
    endtask

    function automatic logic [15:0] checkerboard(input int row);
        return row[0] ? 16'haaaa : 16'h5555;
    endfunction

    // all 16 rows refreshed every 25 us, after one interval of settling
    task automatic retention_power(input int kind, output real power, output int misreads);
        real started, energy;
        misreads = 0;
        for (int r = 0; r < 16; r++) command(1'b1, 1'b0, r, kind ? checkerboard(r) : 16'hffff);
        started = $realtime;
        for (int pass = 0; pass <= POWER_INTERVALS + 1; pass++) begin
            idle_until(started + (pass + 1) * REFRESH_INTERVAL);
            if (pass == 1) energy = macro.total_energy();
            if (pass == POWER_INTERVALS + 1) break;
            for (int r = 0; r < 16; r++) begin
                command(1'b0, 1'b1, r, '0);
                #(PERIOD);
                if (q !== (kind ? checkerboard(r) : 16'hffff)) misreads++;
            end
        end
        power = (macro.total_energy() - energy) / (POWER_INTERVALS * REFRESH_INTERVAL * 1.0e-9);
    endtask

    // every row written '1', then refreshed every interval until a refresh reads a '0'
    task automatic record(input real interval_us, output real misread_us);
        real written;
        misread_us = -1.0;
        for (int r = 0; r < 16; r++) command(1'b1, 1'b0, r, 16'hffff);
        written = $realtime;
        for (int pass = 1; pass <= RECORD_PASSES && misread_us < 0.0; pass++) begin
            idle_until(written + pass * interval_us * 1000.0);
            for (int r = 0; r < 16; r++) begin
                command(1'b0, 1'b1, r, '0);
                #(PERIOD);
                if (q !== 16'hffff && misread_us < 0.0) misread_us = ($realtime - written) / 1000.0;
            end
        end
    endtask

    // the hold after which the weakest '1' reads '0' at a code, from the model's own equations
    function automatic real retention_us(input int at_code);
        real low, high, middle;
        int fails;
        low = 0.0;
        high = 1.0;
        for (int step = 0; step < 60; step++) begin
            middle = (low + high) / 2.0;
            fails = 0;
            for (int b = 0; b < 16; b++)
                if (macro.sense_current(macro.decayed(macro.v_one, middle, 1.0), at_code, b) <= 0.0) fails = 1;
            if (fails) high = middle;
            else low = middle;
        end
        return low * 1.0e6;
    endfunction

    // codes at which every column reads an aged '1' and a '0', from the model's own equations
    task automatic window(input real age_s, output int low, output int high);
        logic pass;
        low = -1;
        high = -1;
        for (int c = 0; c < 16; c++) begin
            pass = 1'b1;
            for (int b = 0; b < 16; b++) begin
                if (macro.sense_current(macro.decayed(macro.v_one, age_s, 1.0), c, b) <= 0.0) pass = 1'b0;
                if (macro.sense_current(0.0, c, b) > 0.0) pass = 1'b0;
            end
            if (pass && low < 0) low = c;
            if (pass) high = c;
        end
    endtask

    real one_ns, zero_ns, power, checker_power, misread_us, interval_us;
    int misreads, checker_misreads, records, run_code, window_low, window_high;

    initial begin
        for (int b = 0; b < 16; b++) begin
            macro.v_osn[b] = SIGMA_VOSN * normal();
            macro.v_osp[b] = SIGMA_VOSP * normal();
        end
        trim = CODE;
        #25 rst_n = 1'b1;

        // access at the code of the transistor run
        command(1'b1, 1'b0, 0, 16'hffff);
        command(1'b1, 1'b0, 1, 16'h0000);
        command(1'b0, 1'b0, 0, '0);
        #(2 * PERIOD);
        access(1, 16'h0000, zero_ns);
        access(0, 16'hffff, one_ns);
        access(1, 16'h0000, zero_ns);
        $display("model_access_one_ns = %.4f", one_ns);
        $display("model_access_zero_ns = %.4f", zero_ns);
        $display("model_access_ns = %.4f", (one_ns > zero_ns) ? one_ns : zero_ns);

        // trim search on the free-running clock
        searching = 1'b1;
        clock_on = 1'b1;
        @(negedge clk);
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        wait (done);
        @(negedge clk);
        clock_on = 1'b0;
        searching = 1'b0;
        $display("trim_code = %0d", code);
        $display("trim_fail = %0d", fail);
        $display("trim_edge = %0d", edge_found);
        $display("trim_converged = %0d", (done && !fail && !edge_found) ? 1 : 0);
        window(search.WAIT_CYCLES * PERIOD * 1.0e-9, window_low, window_high);
        $display("trim_window_low = %0d", window_low);
        $display("trim_window_high = %0d", window_high);
        run_code = (done && !fail) ? code : CODE;
        trim = run_code;
        $display("run_code = %0d", run_code);
        $display("model_retention_us = %.3f", retention_us(run_code));

        retention_power(0, power, misreads);
        retention_power(1, checker_power, checker_misreads);
        $display("retention_power_ones_uw = %.4f", power * 1.0e6);
        $display("retention_power_checkerboard_uw = %.4f", checker_power * 1.0e6);
        $display("retention_misreads = %0d", misreads + checker_misreads);
        $display("retention_power_uw = %.4f", ((power > checker_power) ? power : checker_power) * 1.0e6);

        records = 0;
        // intervals doubling from 25 us
        interval_us = 25.0;
        for (int i = 0; i < RECORDS; i++) begin
            record(interval_us, misread_us);
            if (misread_us < 0.0) $display("record %.1f none", interval_us);
            else $display("record %.1f %.3f", interval_us, misread_us);
            records++;
            interval_us *= 2.0;
        end
        $display("refresh_records = %0d", records);
        $finish;
    end

endmodule
