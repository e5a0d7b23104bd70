`timescale 1ns / 1ps

module trim_search_reset_tb;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start;
    logic [15:0] q;
    logic        we, rf, busy, done, fail, edge_found;
    logic [3:0]  a, trim, code;
    logic [15:0] d;
    int          unknown = 0;
    int          checked = 0;

    trim_search #(.WAIT_CYCLES(20)) dut (.*);

    always #10 clk = ~clk;

    // every output is sampled on both clock edges from the first edge after reset asserts
    task automatic sample();
        logic [63:0] outputs;
        outputs = {we, rf, a, d, trim, busy, done, fail, edge_found, code};
        checked++;
        if ($isunknown(outputs)) begin
            unknown++;
            if (unknown <= 5) $display("unknown output at %0t ns: %b", $time, outputs);
        end
    endtask

    initial begin
        // inputs unknown until reset, as after power-up
        rst_n = 1'b0;
        start = 1'bx;
        q = 'x;
        @(posedge clk);
        #1 start = 1'b0;
        q = '0;
        repeat (4) begin
            @(negedge clk) sample();
            @(posedge clk) sample();
        end
        #3 rst_n = 1'b1;

        // idle, then a whole search against a macro that always reads 0
        repeat (8) begin
            @(negedge clk) sample();
            @(posedge clk) sample();
        end
        #1 start = 1'b1;
        @(posedge clk);
        #1 start = 1'b0;
        while (!done) begin
            @(negedge clk) sample();
            @(posedge clk) sample();
        end
        repeat (4) @(posedge clk) sample();

        $display("checked_samples = %0d", checked);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end

endmodule
