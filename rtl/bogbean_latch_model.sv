`timescale 1ns / 1ps

// real-number model of the macro: stored levels decay by their own leakage, a read compares the
// cell's current with the trimmed share of the replica current against each column's offset
// current, and Q follows after the access time of integration and regeneration
module bogbean_latch_model #(
    // supply and storage
    parameter real VDD = 1.8,
    parameter real V_ONE = 0.96,          // written '1' (V)
    parameter real V_REPLICA = 0.90,      // replica level when it is read (V)
    parameter real C_SN = 4.0e-15,        // storage node (F)
    parameter real I_LEAK0 = 2.0e-15,     // leakage of a node at 0 V (A)
    parameter real V_LEAK = 0.12,         // leakage grows e-fold every V_LEAK (V)
    // storage device, read current I = I_SPEC ln(1 + exp((V - V_TH) / (2 N U_T)))^2
    parameter real I_SPEC = 0.25e-6,
    parameter real V_TH = 0.45,
    parameter real N_SLOPE = 1.4,
    parameter real U_T = 0.0257,
    // reference: a DAC unit carries UNIT_RATIO of the replica current
    parameter real UNIT_RATIO = 0.15,
    parameter int  DATA_UNITS = 2,
    // latch: offset current G_MN V_OSN + G_MP V_OSP, regeneration tau = C_X / G_M
    parameter real G_MN = 10.0e-6,
    parameter real G_MP = 30.0e-6,
    parameter real C_X = 30.0e-15,
    parameter real G_M = 20.0e-6,
    parameter real T_BIAS = 1.5e-9,       // EQ fall to the start of regeneration (s)
    parameter real T_EQ = 3.35e-9,        // CLK to EQ fall (s)
    parameter real V_SWING = 0.9          // latch differential at which Q switches (V)
) (
    input  logic        CLK,
    input  logic        WE,
    input  logic        RF,
    input  logic [3:0]  A,
    input  logic [15:0] D,
    input  logic [3:0]  TRIM,
    output logic [15:0] Q
);

    real sn [16][16];        // stored level of row, bit (V)
    real updated [16][16];   // time of that level (s)
    real v_osn [16];         // each column's latch offsets (V)
    real v_osp [16];
    real leak_scale [16][16];
    real last_access;        // access time of the latest read (s)

    // the parameters a bench may change between runs
    real v_one = V_ONE;
    real unit_ratio = UNIT_RATIO;
    int  data_units = DATA_UNITS;

    initial begin
        for (int r = 0; r < 16; r++) begin
            for (int b = 0; b < 16; b++) begin
                sn[r][b] = 0.0;
                updated[r][b] = 0.0;
                leak_scale[r][b] = 1.0;
            end
        end
        for (int b = 0; b < 16; b++) begin
            v_osn[b] = 0.0;
            v_osp[b] = 0.0;
        end
        Q = '0;
        last_access = 0.0;
    end

    function automatic real now_s();
        return $realtime * 1.0e-9;
    endfunction

    // dV/dt = -I_LEAK0 exp(V / V_LEAK) / C_SN, solved in closed form
    function automatic real decayed(input real v0, input real elapsed, input real scale);
        real v;
        v = -V_LEAK * $ln($exp(-v0 / V_LEAK) + scale * I_LEAK0 * elapsed / (V_LEAK * C_SN));
        return (v > 0.0) ? v : 0.0;
    endfunction

    function automatic real cell_current(input real v);
        real s;
        s = $ln(1.0 + $exp((v - V_TH) / (2.0 * N_SLOPE * U_T)));
        return I_SPEC * s * s;
    endfunction

    function automatic real offset_current(input int bit_index);
        return G_MN * v_osn[bit_index] + G_MP * v_osp[bit_index];
    endfunction

    // net current into the data side: positive reads '1'
    function automatic real sense_current(input real level, input int code, input int bit_index);
        real unit;
        unit = unit_ratio * cell_current(V_REPLICA);
        return cell_current(level) + data_units * unit - code * unit - offset_current(bit_index);
    endfunction

    // bias phase, then regeneration from the split the current difference left on C_X
    function automatic real access_time(input real difference);
        real split;
        split = (difference < 0.0 ? -difference : difference) * T_BIAS / C_X;
        if (split < 1.0e-6) split = 1.0e-6;
        if (split > V_SWING) split = V_SWING;
        return T_EQ + T_BIAS + (C_X / G_M) * $ln(V_SWING / split);
    endfunction

    function automatic real level(input int r, input int b);
        return decayed(sn[r][b], now_s() - updated[r][b], leak_scale[r][b]);
    endfunction

    task automatic store(input int r, input int b, input real v);
        sn[r][b] = v;
        updated[r][b] = now_s();
    endtask

    logic [15:0] word;
    real slowest;

    always @(posedge CLK) begin
        slowest = 0.0;
        for (int b = 0; b < 16; b++) begin
            if (WE) begin
                store(A, b, D[b] ? v_one : 0.0);
            end else begin
                real difference;
                difference = sense_current(level(A, b), TRIM, b);
                word[b] = difference > 0.0;
                if (access_time(difference) > slowest) slowest = access_time(difference);
                if (RF) store(A, b, word[b] ? v_one : 0.0);
            end
        end
        if (!WE) begin
            last_access = slowest;
            Q <= #(slowest * 1.0e9) word;
        end
    end

endmodule
