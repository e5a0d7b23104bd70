`timescale 1ns / 1ps

// real-number model of the macro: stored levels decay by their own leakage, a read compares the
// cell's current with the trimmed share of the replica current against each column's offset
// current, Q follows after integration and regeneration, and every cycle adds its energy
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
    // the storage node rises with the read device's source as RWL opens, by V_BOOST_ZERO at 0 V
    // and V_BOOST_ONE at the written '1' (V)
    parameter real V_BOOST_ZERO = 0.0,
    parameter real V_BOOST_ONE = 0.0,
    // reference: a DAC unit carries UNIT_RATIO of the replica current, read at its own level
    parameter real UNIT_RATIO = 0.15,
    parameter int  DATA_UNITS = 2,
    // latch: offset current G_MN V_OSN + G_MP V_OSP, regeneration tau = C / G_M
    parameter real G_MN = 10.0e-6,
    parameter real G_MP = 30.0e-6,
    parameter real G_M = 40.0e-6,
    parameter real C_X = 30.0e-15,        // latch node alone (F)
    parameter real C_BL = 30.0e-15,       // bitline and column path, attached until ISO falls (F)
    parameter real V_SWING = 0.9,         // latch differential that the output stage resolves (V)
    // timing block edges after the rising CLK edge, and the output stage (s)
    parameter real T_RWL = 0.6e-9,
    parameter real T_EQ = 3.4e-9,
    parameter real T_ISO = 3.9e-9,
    parameter real T_QLE = 5.6e-9,
    parameter real T_OUT_ONE = 0.5e-9,
    parameter real T_OUT_ZERO = 0.5e-9,
    // energy of a cycle: a share for the macro and one for each column by its bit (J), and leakage (W)
    parameter real E_READ = 4.0e-12,
    parameter real E_READ_ONE = 0.5e-12,
    parameter real E_READ_ZERO = 0.5e-12,
    parameter real E_REFRESH = 5.0e-12,
    parameter real E_REFRESH_ONE = 0.7e-12,
    parameter real E_REFRESH_ZERO = 0.5e-12,
    parameter real E_WRITE = 3.0e-12,
    parameter real E_WRITE_ONE = 0.3e-12,
    parameter real E_WRITE_ZERO = 0.1e-12,
    parameter real P_LEAK = 0.1e-6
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
    real last_access;        // RWL to Q of the latest read (s)
    real cycle_energy;       // supply energy of every cycle so far (J)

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
        cycle_energy = 0.0;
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

    function automatic real read_level(input real v);
        return v + V_BOOST_ZERO + (V_BOOST_ONE - V_BOOST_ZERO) * v / V_ONE;
    endfunction

    function automatic real offset_current(input int bit_index);
        return G_MN * v_osn[bit_index] + G_MP * v_osp[bit_index];
    endfunction

    // net current into the data side: positive reads '1'
    function automatic real sense_current(input real level, input int code, input int bit_index);
        real unit;
        unit = unit_ratio * cell_current(V_REPLICA);
        return cell_current(read_level(level)) + data_units * unit - code * unit - offset_current(bit_index);
    endfunction

    // the current difference grows the split from EQ's fall with the bitlines attached, then on
    // the latch nodes alone once ISO falls: v = (I / G_M)(exp(t / tau) - 1), tau = C / G_M
    function automatic real decision_time(input real difference);
        real current, tau_attached, tau_alone, split, attached;
        current = (difference < 0.0) ? -difference : difference;
        if (current < 1.0e-12) current = 1.0e-12;
        tau_attached = (C_X + C_BL) / G_M;
        tau_alone = C_X / G_M;
        attached = T_ISO - T_EQ;
        split = (attached > 0.0) ? (current / G_M) * ($exp(attached / tau_attached) - 1.0) : 0.0;
        if (split < 1.0e-9) split = 1.0e-9;
        if (split >= V_SWING)
            return T_EQ + tau_attached * $ln(1.0 + V_SWING * G_M / current);
        return T_ISO + tau_alone * $ln(V_SWING / split);
    endfunction

    // Q follows the decision through the output latch, which opens at QLE
    function automatic real access_time(input real difference);
        real decided;
        decided = decision_time(difference);
        if (decided < T_QLE) decided = T_QLE;
        return decided + ((difference > 0.0) ? T_OUT_ONE : T_OUT_ZERO) - T_RWL;
    endfunction

    function automatic real level(input int r, input int b);
        return decayed(sn[r][b], now_s() - updated[r][b], leak_scale[r][b]);
    endfunction

    function automatic real total_energy();
        return cycle_energy + P_LEAK * now_s();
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
                cycle_energy += D[b] ? E_WRITE_ONE : E_WRITE_ZERO;
            end else begin
                real difference;
                difference = sense_current(level(A, b), TRIM, b);
                word[b] = difference > 0.0;
                if (access_time(difference) > slowest) slowest = access_time(difference);
                if (RF) begin
                    store(A, b, word[b] ? v_one : 0.0);
                    cycle_energy += word[b] ? E_REFRESH_ONE : E_REFRESH_ZERO;
                end else begin
                    cycle_energy += word[b] ? E_READ_ONE : E_READ_ZERO;
                end
            end
        end
        cycle_energy += WE ? E_WRITE : (RF ? E_REFRESH : E_READ);
        if (!WE) begin
            last_access = slowest;
            Q <= #((slowest + T_RWL) * 1.0e9) word;
        end
    end

endmodule
