`timescale 1ns / 1ps

// production trim search of the read reference, run at 1.62 V and 27 C
//
// every rising CLK edge starts a macro cycle, so the search issues a command in every cycle:
// reads of row 0 fill the priming and the waits, which leave the stored data as it ages.
// The macro's inputs are launched on the falling edge, half a cycle from the edge that
// registers them, which covers the macro's 0.2 ns hold on WE at every corner. Q holds a
// read's word until the next read, so it is compared at the rising edge after the read.
module trim_search #(
    parameter int WAIT_CYCLES = 1250,
    parameter int PRIMING_READS = 6
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic [15:0] q,
    output logic        we,
    output logic        rf,
    output logic [3:0]  a,
    output logic [15:0] d,
    output logic [3:0]  trim,
    output logic        busy,
    output logic        done,
    output logic        fail,
    output logic        edge_found,
    output logic [3:0]  code
);

    typedef enum logic [2:0] {IDLE, PRIME, WRITE, WAIT, SWEEP, FLUSH, RESULT} state_t;

    state_t      state;
    logic        sweep;        // 0: ones in rows 0 to 7, 1: halves swapped
    logic [3:0]  row;
    logic [3:0]  step_code;
    logic [10:0] count;
    logic [15:0] passed;       // codes with no error in the first sweep
    logic        code_ok;      // no error yet at step_code in this sweep
    logic        found;
    logic [3:0]  low;
    logic [3:0]  high;

    // the read in flight, compared when its word arrives
    logic        check;
    logic        check_last_row;
    logic [3:0]  check_code;
    logic [15:0] check_word;

    // command for the next cycle
    logic        next_we;
    logic [3:0]  next_a;
    logic [15:0] next_d;
    logic [3:0]  next_trim;

    function automatic logic [15:0] pattern(input logic swapped, input logic [3:0] r);
        return ((r < 4'd8) ^ swapped) ? 16'hffff : 16'h0000;
    endfunction

    // rounded up, because away from the trim condition the trip moves toward the '0'
    function automatic logic [3:0] middle(input logic [3:0] x, input logic [3:0] y);
        logic [4:0] sum;
        sum = {1'b0, x} + {1'b0, y} + 5'd1;
        return sum[4:1];
    endfunction

    // compare of the word that arrives at this edge
    logic word_ok;
    assign word_ok = (q == check_word);

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            state <= IDLE;
            sweep <= 1'b0;
            row <= 4'd0;
            step_code <= 4'd0;
            count <= '0;
            passed <= '0;
            code_ok <= 1'b1;
            found <= 1'b0;
            low <= 4'd0;
            high <= 4'd0;
            check <= 1'b0;
            check_last_row <= 1'b0;
            check_code <= 4'd0;
            check_word <= '0;
            done <= 1'b0;
            fail <= 1'b0;
            edge_found <= 1'b0;
            code <= 4'd0;
        end else begin
            check <= 1'b0;

            // result of the previous read
            if (check) begin
                if (check_last_row) begin
                    if (code_ok && word_ok) begin
                        if (!sweep) begin
                            passed[check_code] <= 1'b1;
                        end else if (passed[check_code]) begin
                            if (!found) low <= check_code;
                            high <= check_code;
                            found <= 1'b1;
                        end
                    end
                    code_ok <= 1'b1;
                end else if (!word_ok) begin
                    code_ok <= 1'b0;
                end
            end

            case (state)
                IDLE: begin
                    if (start) begin
                        state <= PRIME;
                        count <= '0;
                        sweep <= 1'b0;
                        passed <= '0;
                        found <= 1'b0;
                        done <= 1'b0;
                        fail <= 1'b0;
                        edge_found <= 1'b0;
                    end
                end
                PRIME: begin
                    if (count == 11'(PRIMING_READS - 1)) begin
                        state <= WRITE;
                        row <= 4'd0;
                    end else begin
                        count <= count + 11'd1;
                    end
                end
                WRITE: begin
                    if (row == 4'd15) begin
                        state <= WAIT;
                        count <= '0;
                    end else begin
                        row <= row + 4'd1;
                    end
                end
                WAIT: begin
                    if (count == 11'(WAIT_CYCLES - 1)) begin
                        state <= SWEEP;
                        row <= 4'd0;
                        step_code <= 4'd0;
                        code_ok <= 1'b1;
                    end else begin
                        count <= count + 11'd1;
                    end
                end
                SWEEP: begin
                    check <= 1'b1;
                    check_last_row <= (row == 4'd15);
                    check_code <= step_code;
                    check_word <= pattern(sweep, row);
                    if (row == 4'd15) begin
                        row <= 4'd0;
                        // the code stops at 15, it never wraps to 0
                        if (step_code == 4'd15) state <= FLUSH;
                        else step_code <= step_code + 4'd1;
                    end else begin
                        row <= row + 4'd1;
                    end
                end
                FLUSH: begin
                    // the last read's word is compared at this edge
                    if (!sweep) begin
                        sweep <= 1'b1;
                        state <= WRITE;
                        row <= 4'd0;
                    end else begin
                        state <= RESULT;
                    end
                end
                RESULT: begin
                    done <= 1'b1;
                    fail <= !found;
                    edge_found <= found && (low == 4'd0 || high == 4'd15);
                    code <= found ? middle(low, high) : 4'd0;
                    state <= IDLE;
                end
                default: state <= IDLE;
            endcase
        end
    end

    // command of the cycle that the next rising edge starts
    always_comb begin
        next_we = 1'b0;
        next_a = 4'd0;
        next_d = '0;
        next_trim = code;
        case (state)
            WRITE: begin
                next_we = 1'b1;
                next_a = row;
                next_d = pattern(sweep, row);
            end
            SWEEP: begin
                next_a = row;
                next_trim = step_code;
            end
            default: ;
        endcase
    end

    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n) begin
            we <= 1'b0;
            rf <= 1'b0;
            a <= 4'd0;
            d <= '0;
            trim <= 4'd0;
        end else begin
            we <= next_we;
            rf <= 1'b0;
            a <= next_a;
            d <= next_d;
            trim <= next_trim;
        end
    end

    assign busy = (state != IDLE);

endmodule
