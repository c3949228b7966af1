// -----------------------------------------------------------------------------
// baures_model.sv    real-number model of the Baures analog part
// -----------------------------------------------------------------------------

`timescale 1ns / 1fs

// The step is about a tenth of 1/(2 pi p) for the fastest pole of the closed
// resonator loop, near 750 MHz at tt (feed-forward 3 around node B).
// SUMP and SUMN report node A only, because the modulator's DAC resistors
// are part of the model.
module baures_model #(
    parameter real STEP_NS = 0.02
) (
    input  real        INP,
    input  real        INN,
    output real        SUMP,
    output real        SUMN,
    output real        OUTP,
    output real        OUTN,
    input  logic [4:0] CODE,
    input  logic       BAND,
    input  logic       PD,
    input  logic       BIAS_EN,
    input  logic       CMFB_EN,
    input  logic       RELEASE
);

    localparam real STEP     = STEP_NS * 1e-9;
    localparam int  CODES    = 32;
    localparam int  BANDS    = 2;
    localparam int  SETTINGS = BANDS * CODES;

    // -------------------------------------------------------------------------
    // Parameters
    // -------------------------------------------------------------------------

    // The defaults are the parameter file of the tt model bench run that the
    // model sweep table records (make model_sweep), made on the extracted
    // core, bias and CMFB. Their bank is a straight line through its codes 0
    // and 31 in each band. A file given as +baures_params=FILE replaces all
    // of them and must name every one.

    // supply
    real vdd            = 1.8;

    // amplifier stages: node k is one pole, tau_k, on its own load, with
    //   tau_k dv_k/dt = a_k v_(k-1) + f_(k-1) v_in - v_k
    // where v_0 is v_in and f_0 is 0, all differential
    real a1             = -5.997;
    real a2             = 4.3955;
    real a3             = 1.443;
    real a4             = 12.693;
    real f1             = -1.4186;
    real f2             = -3.8636;
    real f3             = -153.03;
    real tau1           = 4.1682e-08;
    real tau2           = 2.01e-09;
    real tau3           = 3.6083e-09;

    // amplifier terminals, each side: output resistance and capacitance of
    // the amplifier alone, and its input admittance at 10 MHz
    real out_res        = 7674.4;
    real out_cap        = 6.8878e-13;
    real in_cap         = 2.2454e-12;
    real in_cond        = 6.0698e-05;

    // network, each side
    real r1             = 9994.6;
    real r2             = 9994.6;
    real rq             = 5203.4;

    // modulator load: DAC resistor on node A, next resonator on the output
    real r_dac          = 9994.6;
    real r_load         = 9994.6;

    // estimated wire loads of nodes A, B and the output
    real wire_a         = 3e-14;
    real wire_b         = 2e-14;
    real wire_out       = 4e-14;

    // clamp across the outputs, on
    real clamp_res      = 158.31;

    // bank by setting, band * 32 + code: series capacitance, and the
    // capacitance to ground that its NODE (switch) and COMMON (plate) sides add
    real bank_series [SETTINGS];
    real bank_node   [SETTINGS];
    real bank_common [SETTINGS];

    // default bank: fixed part, band capacitor and one unit
    localparam real SERIES_FIXED = 2.2687e-12;
    localparam real SERIES_BAND  = 7.4884e-13;
    localparam real SERIES_UNIT  = 4.177e-14;
    localparam real NODE_FIXED   = 6.1517e-14;
    localparam real NODE_BAND    = 9.3139e-14;
    localparam real NODE_UNIT    = 5.3041e-15;
    localparam real COMMON_FIXED = 1.0454e-13;
    localparam real COMMON_BAND  = -2.9721e-14;
    localparam real COMMON_UNIT  = -2.4136e-15;

    // Wake-up of the output common mode. The bias rises to 1% in
    // BIAS_SETTLE, as the bias block alone does (note on bias settling). The
    // output tails ramp to 1% in TAIL_RAMP after CMFB_EN (note on the CMFB
    // wake-up). Between BIAS_EN and CMFB_EN the loads run with no tails, and
    // the external resistors hold the common mode at CM_OPEN above the
    // reference, the plateau of the transistor wake-up at tt, code 16
    // (wakeup bench). The CMFB's loop gain against the external resistors is
    // that of its replica (note on the CMFB), and it settles to CM_OFFSET,
    // the error at READY in the same run.
    localparam real BIAS_SETTLE = 77e-9;
    localparam real TAIL_RAMP   = 200e-9;
    localparam real CM_OPEN     = 35e-3;
    localparam real CMFB_GAIN   = 25.0;
    localparam real CM_OFFSET   = 4.4e-3;

    // -------------------------------------------------------------------------
    // Parameter file
    // -------------------------------------------------------------------------

    // Lines are NAME VALUE in SI units, and # starts a comment. Every
    // parameter is cleared to NaN first, so a missing or repeated one is
    // found.
    localparam real UNSET = 0.0 / 0.0;

    function automatic bit unset(real value);
        return value != value;
    endfunction

    // Setting of a bank name PREFIX band_B_code_C, or -1. The digits are
    // read by hand because $sscanf takes an underscore as part of a number.
    // The name must be written back exactly, so a leading zero or a trailing
    // word is refused.
    function automatic int setting_suffix(string name, string prefix);
        int band;
        int code;
        if (name.len() <= prefix.len() || name.substr(0, prefix.len() - 1) != prefix) return -1;
        if (name.len() < prefix.len() + 12) return -1;
        band = name[prefix.len() + 5] - "0";
        code = 0;
        for (int k = prefix.len() + 12; k < name.len() && k < prefix.len() + 14; k++) begin
            if (name[k] < "0" || name[k] > "9") return -1;
            code = 10 * code + (name[k] - "0");
        end
        if (band < 0 || band >= BANDS || code >= CODES) return -1;
        if ($sformatf("%sband_%0d_code_%0d", prefix, band, code) != name) return -1;
        return band * CODES + code;
    endfunction

    task automatic clear_parameters();
        vdd     = UNSET;  a1      = UNSET;  a2      = UNSET;  a3      = UNSET;
        a4      = UNSET;  f1      = UNSET;  f2      = UNSET;  f3      = UNSET;
        tau1    = UNSET;  tau2    = UNSET;  tau3    = UNSET;
        out_res = UNSET;  out_cap = UNSET;  in_cap  = UNSET;  in_cond = UNSET;
        r1      = UNSET;  r2      = UNSET;  rq      = UNSET;
        r_dac   = UNSET;  r_load  = UNSET;
        wire_a  = UNSET;  wire_b  = UNSET;  wire_out = UNSET;
        clamp_res = UNSET;
        for (int setting = 0; setting < SETTINGS; setting++) begin
            bank_series[setting] = UNSET;
            bank_node[setting]   = UNSET;
            bank_common[setting] = UNSET;
        end
    endtask

    // 1 when set, 0 for an unknown name, 2 when it was set before
    function automatic int set_parameter(string name, real value);
        int series;
        int node;
        int common;
        series = setting_suffix(name, "bank_series_");
        node   = setting_suffix(name, "bank_node_");
        common = setting_suffix(name, "bank_common_");
        if      (name == "vdd")       begin if (!unset(vdd))       return 2; vdd       = value; end
        else if (name == "a1")        begin if (!unset(a1))        return 2; a1        = value; end
        else if (name == "a2")        begin if (!unset(a2))        return 2; a2        = value; end
        else if (name == "a3")        begin if (!unset(a3))        return 2; a3        = value; end
        else if (name == "a4")        begin if (!unset(a4))        return 2; a4        = value; end
        else if (name == "f1")        begin if (!unset(f1))        return 2; f1        = value; end
        else if (name == "f2")        begin if (!unset(f2))        return 2; f2        = value; end
        else if (name == "f3")        begin if (!unset(f3))        return 2; f3        = value; end
        else if (name == "tau1")      begin if (!unset(tau1))      return 2; tau1      = value; end
        else if (name == "tau2")      begin if (!unset(tau2))      return 2; tau2      = value; end
        else if (name == "tau3")      begin if (!unset(tau3))      return 2; tau3      = value; end
        else if (name == "out_res")   begin if (!unset(out_res))   return 2; out_res   = value; end
        else if (name == "out_cap")   begin if (!unset(out_cap))   return 2; out_cap   = value; end
        else if (name == "in_cap")    begin if (!unset(in_cap))    return 2; in_cap    = value; end
        else if (name == "in_cond")   begin if (!unset(in_cond))   return 2; in_cond   = value; end
        else if (name == "r1")        begin if (!unset(r1))        return 2; r1        = value; end
        else if (name == "r2")        begin if (!unset(r2))        return 2; r2        = value; end
        else if (name == "rq")        begin if (!unset(rq))        return 2; rq        = value; end
        else if (name == "r_dac")     begin if (!unset(r_dac))     return 2; r_dac     = value; end
        else if (name == "r_load")    begin if (!unset(r_load))    return 2; r_load    = value; end
        else if (name == "wire_a")    begin if (!unset(wire_a))    return 2; wire_a    = value; end
        else if (name == "wire_b")    begin if (!unset(wire_b))    return 2; wire_b    = value; end
        else if (name == "wire_out")  begin if (!unset(wire_out))  return 2; wire_out  = value; end
        else if (name == "clamp_res") begin if (!unset(clamp_res)) return 2; clamp_res = value; end
        else if (series >= 0) begin if (!unset(bank_series[series])) return 2; bank_series[series] = value; end
        else if (node >= 0)   begin if (!unset(bank_node[node]))     return 2; bank_node[node]     = value; end
        else if (common >= 0) begin if (!unset(bank_common[common])) return 2; bank_common[common] = value; end
        else return 0;
        return 1;
    endfunction

    task automatic require(string path, string name, real value);
        if (unset(value)) $fatal(1, "baures_model: %s gives no %s", path, name);
    endtask

    task automatic read_parameters(string path);
        int    handle;
        int    count;
        int    line_number;
        string line;
        string name;
        string extra;
        real   value;

        handle = $fopen(path, "r");
        if (handle == 0) $fatal(1, "baures_model: cannot read %s", path);
        clear_parameters();
        line_number = 0;
        while ($fgets(line, handle)) begin
            line_number++;
            if ($sscanf(line, "%s", name) != 1 || name.substr(0, 0) == "#") continue;
            count = $sscanf(line, "%s %f %s", name, value, extra);
            if (count != 2 || unset(value))
                $fatal(1, "baures_model: %s line %0d is not NAME VALUE", path, line_number);
            case (set_parameter(name, value))
                0: $fatal(1, "baures_model: %s line %0d names no parameter (%s)", path, line_number, name);
                2: $fatal(1, "baures_model: %s line %0d gives %s again", path, line_number, name);
            endcase
        end
        $fclose(handle);

        require(path, "vdd", vdd);
        require(path, "a1", a1);        require(path, "a2", a2);
        require(path, "a3", a3);        require(path, "a4", a4);
        require(path, "f1", f1);        require(path, "f2", f2);        require(path, "f3", f3);
        require(path, "tau1", tau1);    require(path, "tau2", tau2);    require(path, "tau3", tau3);
        require(path, "out_res", out_res);  require(path, "out_cap", out_cap);
        require(path, "in_cap", in_cap);    require(path, "in_cond", in_cond);
        require(path, "r1", r1);        require(path, "r2", r2);        require(path, "rq", rq);
        require(path, "r_dac", r_dac);  require(path, "r_load", r_load);
        require(path, "wire_a", wire_a);    require(path, "wire_b", wire_b);    require(path, "wire_out", wire_out);
        require(path, "clamp_res", clamp_res);
        for (int setting = 0; setting < SETTINGS; setting++) begin
            require(path, $sformatf("bank_series_band_%0d_code_%0d", setting / CODES, setting % CODES),
                    bank_series[setting]);
            require(path, $sformatf("bank_node_band_%0d_code_%0d", setting / CODES, setting % CODES),
                    bank_node[setting]);
            require(path, $sformatf("bank_common_band_%0d_code_%0d", setting / CODES, setting % CODES),
                    bank_common[setting]);
        end
    endtask

    string parameter_file;

    initial begin
        for (int setting = 0; setting < SETTINGS; setting++) begin
            bank_series[setting] = SERIES_FIXED + (setting / CODES) * SERIES_BAND + (setting % CODES) * SERIES_UNIT;
            bank_node[setting]   = NODE_FIXED   + (setting / CODES) * NODE_BAND   + (setting % CODES) * NODE_UNIT;
            bank_common[setting] = COMMON_FIXED + (setting / CODES) * COMMON_BAND + (setting % CODES) * COMMON_UNIT;
        end
        if ($value$plusargs("baures_params=%s", parameter_file)) read_parameters(parameter_file);
    end

    // -------------------------------------------------------------------------
    // State
    // -------------------------------------------------------------------------

    // differential amplifier nodes and their drives
    real v1 = 0.0, v2 = 0.0, v3 = 0.0;
    real drive1 = 0.0, drive2 = 0.0, drive3 = 0.0;

    // half circuit of one side against the reference, and its output current
    real node_a = 0.0, node_b = 0.0, node_out = 0.0;
    real amp_current = 0.0;
    real input_half = 0.0, previous_input = 0.0;

    // wake-up
    real bias_level = 0.0, tail_level = 0.0;
    real cm = 0.0;
    real reference;

    // node B, for the benches
    real BP, BN;

    // -------------------------------------------------------------------------
    // Network
    // -------------------------------------------------------------------------

    // Each side, node voltages against the reference:
    //   A    R1 from the input, Rq to the opposite output, the DAC resistor,
    //        C1 to the output, C2 to node B
    //   B    R2 from the output, C2, the amplifier input
    //   out  R2, Rq from the opposite node A, the load resistor, C1, the
    //        amplifier output, the clamp
    // The opposite side's nodes are the negatives of this side's, so Rq
    // enters with a plus sign. With C dv/dt = J - G v, the trapezoidal rule
    // gives (2C/h + G) v' = (2C/h - G) v + J + J'.

    function automatic real det3(real m11, real m12, real m13,
                                 real m21, real m22, real m23,
                                 real m31, real m32, real m33);
        return m11 * (m22 * m33 - m23 * m32)
             - m12 * (m21 * m33 - m23 * m31)
             + m13 * (m21 * m32 - m22 * m31);
    endfunction

    real c1, c2, ground_a, ground_b, ground_out;
    real cap_aa, cap_ab, cap_ao, cap_bb, cap_oo;
    real g1, g2, gq, g_dac, g_load, g_out, g_clamp;
    real g_aa, g_ao, g_bb, g_bo, g_oo;
    real l_aa, l_ab, l_ao, l_ba, l_bb, l_bo, l_oa, l_ob, l_oo;
    real right_a, right_b, right_out, det;
    real k;
    int  active;

    // -------------------------------------------------------------------------
    // Amplifier
    // -------------------------------------------------------------------------

    // Each node by the trapezoidal rule on its own pole,
    //   v' = p v + q (u + u'),   p = (1 - h/2tau) / (1 + h/2tau),   q = (1 - p) / 2
    // with u the node's drive. The new node voltage is written base + gain x'
    // with x' = 2 B' the new differential input, so the output current joins
    // the network's solve and the loop through feed-forward 3 is implicit.

    function automatic real pole_p(real tau);
        return (1.0 - STEP / (2.0 * tau)) / (1.0 + STEP / (2.0 * tau));
    endfunction

    real p1, p2, p3, q1, q2, q3;
    real base1, base2, base3, gain1, gain2, gain3;
    real out_base, out_gain;
    real bias_on, tails_on;

    // -------------------------------------------------------------------------
    // Output common mode
    // -------------------------------------------------------------------------

    // One node of cm_cap on the external resistors,
    //   cm_cap dcm/dt = b (1 - t) g_external CM_OPEN
    //                   - (g_external + t g_cmfb) cm + t g_cmfb CM_OFFSET
    // with b the bias level and t the tail level, stepped exactly. Node B
    // follows the output through R2, and node A sits on the divider of Rq
    // with R1 and the DAC resistor.
    real r_source, divider_a, g_external, g_cmfb, g_total, cm_cap, cm_final;

    // -------------------------------------------------------------------------
    // Step
    // -------------------------------------------------------------------------

    always #(STEP_NS) begin
        reference = 0.6 * vdd;
        k = 2.0 / STEP;

        // bias and output tails; power-down and CMFB_EN drop them at once
        bias_on  = (PD === 1'b0 && BIAS_EN === 1'b1) ? 1.0 : 0.0;
        tails_on = (PD === 1'b0 && CMFB_EN === 1'b1) ? 1.0 : 0.0;
        if (bias_on == 0.0) bias_level = 0.0;
        if (tails_on == 0.0) tail_level = 0.0;
        bias_level = bias_on  + (bias_level - bias_on)  * $exp(-STEP * $ln(100.0) / BIAS_SETTLE);
        tail_level = tails_on + (tail_level - tails_on) * $exp(-STEP * $ln(100.0) / TAIL_RAMP);

        // elements at the setting; an unknown band or code gives NaN
        active = (BAND === 1'b1 ? CODES : 0) + CODE;
        if ((BAND !== 1'b0 && BAND !== 1'b1) || $isunknown(CODE)) begin
            c1 = UNSET;
            c2 = UNSET;
            ground_a = UNSET;
            ground_b = UNSET;
            ground_out = UNSET;
        end else begin
            c1         = bank_series[active];
            c2         = bank_series[active];
            ground_a   = 2.0 * bank_common[active] + wire_a;
            ground_b   = bank_node[active] + wire_b + in_cap;
            ground_out = bank_node[active] + wire_out + out_cap;
        end
        g1         = 1.0 / r1;
        g2         = 1.0 / r2;
        gq         = 1.0 / rq;
        g_dac      = 1.0 / r_dac;
        g_load     = 1.0 / r_load;
        g_out      = 1.0 / out_res;
        g_clamp    = (PD === 1'b0 && RELEASE !== 1'b1) ? 2.0 / clamp_res : 0.0;

        cap_aa = c1 + c2 + ground_a;   cap_ab = -c2;   cap_ao = -c1;
        cap_bb = c2 + ground_b;
        cap_oo = c1 + ground_out;
        g_aa   = g1 + gq + g_dac;      g_ao   = gq;
        g_bb   = g2 + in_cond;         g_bo   = -g2;
        g_oo   = g2 + gq + g_load + g_out + g_clamp;

        // amplifier nodes as base + gain x'
        p1 = pole_p(tau1);  q1 = (1.0 - p1) / 2.0;
        p2 = pole_p(tau2);  q2 = (1.0 - p2) / 2.0;
        p3 = pole_p(tau3);  q3 = (1.0 - p3) / 2.0;
        base1 = p1 * v1 + q1 * drive1;
        gain1 = q1 * bias_level * a1;
        base2 = p2 * v2 + q2 * (drive2 + bias_level * a2 * base1);
        gain2 = q2 * bias_level * (a2 * gain1 + f1);
        base3 = p3 * v3 + q3 * (drive3 + bias_level * a3 * base2);
        gain3 = q3 * bias_level * (a3 * gain2 + f2);

        // output current of each side, (a4 v3 + f3 x) / 2 Ro, as base + gain B'
        out_base = bias_level * tail_level * a4 * base3 / (2.0 * out_res);
        out_gain = bias_level * tail_level * (a4 * gain3 + f3) / out_res;

        // network solve
        input_half = (INP - INN) / 2.0;
        l_aa = k * cap_aa + g_aa;  l_ab = k * cap_ab;         l_ao = k * cap_ao + g_ao;
        l_ba = k * cap_ab;         l_bb = k * cap_bb + g_bb;  l_bo = g_bo;
        l_oa = k * cap_ao + g_ao;  l_ob = g_bo - out_gain;    l_oo = k * cap_oo + g_oo;
        right_a   = (k * cap_aa - g_aa) * node_a + k * cap_ab * node_b + (k * cap_ao - g_ao) * node_out
                  + g1 * (previous_input + input_half);
        right_b   = k * cap_ab * node_a + (k * cap_bb - g_bb) * node_b - g_bo * node_out;
        right_out = (k * cap_ao - g_ao) * node_a - g_bo * node_b + (k * cap_oo - g_oo) * node_out
                  + amp_current + out_base;
        det       = det3(l_aa, l_ab, l_ao, l_ba, l_bb, l_bo, l_oa, l_ob, l_oo);
        node_a    = det3(right_a, l_ab, l_ao, right_b, l_bb, l_bo, right_out, l_ob, l_oo) / det;
        node_b    = det3(l_aa, right_a, l_ao, l_ba, right_b, l_bo, l_oa, right_out, l_oo) / det;
        node_out  = det3(l_aa, l_ab, right_a, l_ba, l_bb, right_b, l_oa, l_ob, right_out) / det;
        previous_input = input_half;

        // amplifier nodes and drives at the new step
        v1 = base1 + gain1 * 2.0 * node_b;
        v2 = base2 + gain2 * 2.0 * node_b;
        v3 = base3 + gain3 * 2.0 * node_b;
        drive1 = bias_level * a1 * 2.0 * node_b;
        drive2 = bias_level * (a2 * v1 + f1 * 2.0 * node_b);
        drive3 = bias_level * (a3 * v2 + f2 * 2.0 * node_b);
        amp_current = out_base + out_gain * node_b;

        // output common mode
        r_source   = r1 * r_dac / (r1 + r_dac);
        divider_a  = r_source / (rq + r_source);
        g_external = g_load + 1.0 / (rq + r_source);
        g_cmfb     = CMFB_GAIN * g_external;
        g_total    = g_external + tail_level * g_cmfb;
        cm_cap     = c1 + ground_out;
        cm_final   = (bias_level * (1.0 - tail_level) * g_external * CM_OPEN
                      + tail_level * g_cmfb * CM_OFFSET) / g_total;
        cm = cm_final + (cm - cm_final) * $exp(-STEP * g_total / cm_cap);

        // pins
        OUTP = reference + cm + node_out;
        OUTN = reference + cm - node_out;
        SUMP = reference + divider_a * cm + node_a;
        SUMN = reference + divider_a * cm - node_a;
        BP   = reference + cm + node_b;
        BN   = reference + cm - node_b;
    end

endmodule
