// whisar real-number model

`timescale 1ns / 1ps

// Front end: sampled charge, bottom plates, comparator
// The settings come from plusargs, so one build serves every corner and
// sample. Capacitances are in fF, voltages in V and the decision delay in ns.
// Every setting must be given. A missing one ends the run with $fatal, so
// that no run falls back on a typed value.
module whisar_frontend_model (
    input  real        vin,
    input  logic       trk,
    input  logic       trk_b,
    input  logic [7:0] ref_b,
    input  logic [8:0] gnd,
    input  logic       tp_on,
    input  logic       tp_on_b,
    input  logic       cmp_clk,
    output logic       above,
    output logic       above_b
);
    localparam real BOLTZMANN = 1.380649e-23;
    localparam real FEMTO = 1.0e-15;

    real    vdd, vref, vcm, temp_c;
    real    capacitance [0:8];
    real    c_parasitic, c_hold;
    real    offset_lsb, noise_lsb;
    real    decision_ns;
    integer seed;

    real    c_array, c_total, alpha, lsb;
    real    v_threshold, sigma_comparator, sigma_top, sigma_hold;
    typedef enum logic [1:0] {INPUT, REFERENCE, GROUND, OPEN} plate_path;
    plate_path path [0:8];
    real    plate [0:8];
    real    q_top, v_top, v_hold;
    logic   top_held, decision;

    // Read the settings
    int missing = 0;

    function automatic real setting(input string name);
        real value;
        if ($value$plusargs({name, "=%f"}, value)) return value;
        $display("error: the model setting +%s= is missing", name);
        missing++;
        return 0;
    endfunction

    initial begin
        vdd         = setting("vdd");
        vref        = setting("vref");
        vcm         = setting("vcm");
        temp_c      = setting("temp");
        for (int bit_index = 0; bit_index < 8; bit_index++)
            capacitance[bit_index] = setting($sformatf("c_b%0d_ff", bit_index));
        capacitance[8] = setting("c_bt_ff");
        c_parasitic = setting("c_parasitic_ff");
        c_hold      = setting("c_hold_ff");
        offset_lsb  = setting("offset_lsb");
        noise_lsb   = setting("noise_lsb");
        decision_ns = setting("decision_ns");
        if (!$value$plusargs("seed=%d", seed)) begin
            $display("error: the model setting +seed= is missing");
            missing++;
        end
        if (missing > 0) $fatal(1, "%0d model settings missing", missing);

        c_array = 0;
        for (int unit_index = 0; unit_index <= 8; unit_index++) c_array += capacitance[unit_index];
        c_total = c_array + c_parasitic;
        alpha   = c_array / c_total;
        lsb     = vref / 256;

        // Refer the comparator to the top plate
        // offset_lsb is the flip point of the comparator alone, referred to the
        // input, so at the top plate it is a threshold of -alpha times that.
        v_threshold      = -alpha * offset_lsb * lsb;
        sigma_comparator = alpha * noise_lsb * lsb;

        // Take kT/C on the top plate and on the hold node
        sigma_top  = $sqrt(BOLTZMANN * (temp_c + 273.15) / (c_total * FEMTO));
        sigma_hold = $sqrt(BOLTZMANN * (temp_c + 273.15) / (c_hold * FEMTO));

        for (int unit_index = 0; unit_index <= 8; unit_index++) begin
            path[unit_index]  = OPEN;
            plate[unit_index] = 0;
        end
        q_top    = 0;
        v_top    = vcm;
        v_hold   = vcm;
        top_held = 1'b1;
        above    = 1'bx;
    end

    function automatic real gaussian();
        return $dist_normal(seed, 0, 1000000) / 1.0e6;
    endfunction

    // Follow the bottom-plate switches
    // A plate with every switch open keeps the voltage of its last path. The
    // control opens one path before it closes the other, so that lasts
    // nanoseconds and never spans a strobe.
    always @(trk or trk_b or ref_b or gnd) begin
        for (int unit_index = 0; unit_index <= 8; unit_index++) begin
            if (trk || !trk_b)                                   path[unit_index] = INPUT;
            else if (unit_index < 8 && ref_b[unit_index] == 1'b0) path[unit_index] = REFERENCE;
            else if (gnd[unit_index] == 1'b1)                     path[unit_index] = GROUND;
            else if (path[unit_index] != OPEN) begin
                plate[unit_index] = plate_voltage(unit_index);
                path[unit_index]  = OPEN;
            end
        end
    end

    function automatic real plate_voltage(input int unit_index);
        case (path[unit_index])
            INPUT:     return vin;
            REFERENCE: return vref;
            GROUND:    return 0;
            default:   return plate[unit_index];
        endcase
    endfunction

    // Sample the charge when the top-plate switch opens
    // Q = C_total * vcm - sum(C_i * vin), plus the switch's kT/C charge.
    always @(negedge tp_on) begin
        q_top  = c_total * (vcm + sigma_top * gaussian());
        for (int unit_index = 0; unit_index <= 8; unit_index++) q_top -= capacitance[unit_index] * plate_voltage(unit_index);
        v_hold = vcm + sigma_hold * gaussian();
        top_held = 1'b0;
    end

    always @(posedge tp_on) top_held = 1'b1;

    // Conserve the top plate's charge
    // v_top = (Q + sum(C_i * v_i)) / C_total, which is
    // vcm + sum(C_i * (v_i - vin)) / C_total after sampling.
    function automatic real top_voltage();
        real charge;
        if (top_held) return vcm;
        charge = q_top;
        for (int unit_index = 0; unit_index <= 8; unit_index++) charge += capacitance[unit_index] * plate_voltage(unit_index);
        return charge / c_total;
    endfunction

    // Decide at the strobe edge
    // The SR latch holds the decision until the next strobe. above is set
    // when the top plate is above the hold node, which drops the bit on trial.
    always @(posedge cmp_clk) begin
        v_top    = top_voltage();
        decision = (v_top - v_hold + sigma_comparator * gaussian()) > v_threshold;
        above   <= #(decision_ns) decision;
        above_b <= #(decision_ns) !decision;
    end
endmodule

// Converter: the control logic around the front end
module whisar_adc_model (
    input  real        vin,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    output logic [7:0] data,
    output logic       done
);
    logic       trk, trk_b, tp_on, tp_on_b, cmp_clk, above, above_b;
    logic [7:0] ref_b;
    logic [8:0] gnd;

    whisar_frontend_model front (
        .vin, .trk, .trk_b, .ref_b, .gnd, .tp_on, .tp_on_b, .cmp_clk, .above, .above_b
    );

    sar_ctrl control (
        .clk, .rst_n, .start, .above, .trk, .trk_b, .ref_b, .gnd, .tp_on, .tp_on_b, .cmp_clk, .data, .done
    );
endmodule
