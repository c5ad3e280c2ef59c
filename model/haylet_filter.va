// ------------------------------------------------------------------
// haylet_filter.va  Behavioural Haylet filter and its OTA
// ------------------------------------------------------------------
`include "disciplines.vams"
`include "constants.vams"

// ------------------------------------------------------------------
// Shared parts
// ------------------------------------------------------------------
// Every node voltage is taken against avss. The first-stage nodes
// carry the deviation of the second-stage gates from their quiescent
// level, and the outputs sit at vcm when the OTA is at rest.

// Poly resistor with its thermal noise
`define RESISTOR(a, b, r) \
    I(a, b) <+ V(a, b) / (r); \
    I(a, b) <+ white_noise(4 * `P_K * $temperature / (r), "thermal");

// Input-referred noise on a 1 ohm node, so V(node) is the noise voltage
`define NOISE_NODE(nz) \
    I(nz, avss) <+ V(nz, avss); \
    I(nz, avss) <+ white_noise(noise_white, "white"); \
    I(nz, avss) <+ flicker_noise(noise_flicker, 1.0, "flicker");

// Two-stage Miller OTA. The distortion of both stages sits inside the
// Miller loop: tanh of the input pair, and polynomials of the second
// stage in its gate and output deviations.
`define OTA(ip, in, nz, gp, gn, zp, zn, op, on) \
    I(gp, avss) <+  0.5 * itail * tanh((V(ip, in) + V(nz, avss)) / (2 * nut)) \
                    + go1 * V(gp, avss) + c1 * ddt(V(gp, avss)) \
                    - gm_cm * (0.5 * (V(op, vcm) + V(on, vcm))); \
    I(gn, avss) <+ -0.5 * itail * tanh((V(ip, in) + V(nz, avss)) / (2 * nut)) \
                    + go1 * V(gn, avss) + c1 * ddt(V(gn, avss)) \
                    - gm_cm * (0.5 * (V(op, vcm) + V(on, vcm))); \
    I(gp, zp) <+ V(gp, zp) / rz; \
    I(gn, zn) <+ V(gn, zn) / rz; \
    I(zp, op) <+ cc * ddt(V(zp, op)); \
    I(zn, on) <+ cc * ddt(V(zn, on)); \
    I(gp, op) <+ cgd * ddt(V(gp, op)); \
    I(gn, on) <+ cgd * ddt(V(gn, on)); \
    I(op, avss) <+ -stage2(V(gp, avss), V(op, vcm)) + c2 * ddt(V(op, avss)) \
                   - supply_g_p * (V(avdd, avss) - vsupply) - supply_c_p * ddt(V(avdd, avss)); \
    I(on, avss) <+ -stage2(V(gn, avss), V(on, vcm)) + c2 * ddt(V(on, avss)) \
                   - supply_g_n * (V(avdd, avss) - vsupply) - supply_c_n * ddt(V(avdd, avss));

// OTA parameters, from the block simulations at one corner
`define OTA_PARAMETERS \
    parameter real itail         = 1.0e-6  from (0:inf); \
    parameter real nut           = 0.035   from (0:inf); \
    parameter real go1           = 1.0e-9  from (0:inf); \
    parameter real c1            = 1.0e-12 from [0:inf); \
    parameter real cc            = 3.0e-12 from (0:inf); \
    parameter real rz            = 20.0e3  from (0:inf); \
    parameter real c2            = 0.5e-12 from [0:inf); \
    parameter real cgd           = 0.0     from [0:inf); \
    parameter real gate_1        = -5.0e-4; \
    parameter real gate_2        = 0.0; \
    parameter real gate_3        = 0.0; \
    parameter real gate_4        = 0.0; \
    parameter real gate_5        = 0.0; \
    parameter real out_1         = -1.0e-6; \
    parameter real out_2         = 0.0; \
    parameter real out_3         = 0.0; \
    parameter real out_4         = 0.0; \
    parameter real out_5         = 0.0; \
    parameter real gm_cm         = 1.0e-5  from [0:inf); \
    parameter real noise_white   = 0.0     from [0:inf); \
    parameter real noise_flicker = 0.0     from [0:inf); \
    parameter real vsupply       = 1.8; \
    parameter real supply_g_p    = 0.0; \
    parameter real supply_g_n    = 0.0; \
    parameter real supply_c_p    = 0.0; \
    parameter real supply_c_n    = 0.0;

// Second-stage output current into the output node against the gate
// and output deviations. Inverting, so gate_1 and out_1 are negative.
`define STAGE2_FUNCTION \
    analog function real stage2; \
        input gate, out; \
        real gate, out; \
        begin \
            stage2 = gate * (gate_1 + gate * (gate_2 + gate * (gate_3 + gate * (gate_4 + gate * gate_5)))) \
                   + out  * (out_1  + out  * (out_2  + out  * (out_3  + out  * (out_4  + out  * out_5)))); \
        end \
    endfunction

// ------------------------------------------------------------------
// OTA alone, for fitting in the block benches' configurations
// ------------------------------------------------------------------
module haylet_ota_model(avdd, avss, vcm, inp, inn, outp, outn);
    inout avdd, avss, vcm, inp, inn, outp, outn;
    electrical avdd, avss, vcm, inp, inn, outp, outn;
    electrical gp, gn, zp, zn, nz;

    `OTA_PARAMETERS
    `STAGE2_FUNCTION

    analog begin
        `NOISE_NODE(nz)
        `OTA(inp, inn, nz, gp, gn, zp, zn, outp, outn)
    end
endmodule

// ------------------------------------------------------------------
// Tow-Thomas biquad
// ------------------------------------------------------------------
// Integrator A is lossy (R1, RQ, R3 and C), integrator B lossless (R2
// and C). The feedback from B to A is crossed. The 1 kohm source and
// the 5 pF loads are outside the model.
module haylet_filter_model(avdd, avss, vcm, inp, inn, outp, outn);
    inout avdd, avss, vcm, inp, inn, outp, outn;
    electrical avdd, avss, vcm, inp, inn, outp, outn;

    // integrator A: virtual grounds, OTA nodes, outputs
    electrical ga_p, ga_n, a_gp, a_gn, a_zp, a_zn, a_nz, va_p, va_n;
    // integrator B
    electrical gb_p, gb_n, b_gp, b_gn, b_zp, b_zn, b_nz;

    `OTA_PARAMETERS
    `STAGE2_FUNCTION

    // passives as unit values times counts
    parameter real r_unit     = 83.8e3  from (0:inf);
    parameter real c_unit     = 1.0e-12 from (0:inf);
    parameter integer r1_units = 10     from [1:inf);
    parameter integer r2_units = 10     from [1:inf);
    parameter integer r3_units = 10     from [1:inf);
    parameter integer rq_units = 7      from [1:inf);
    parameter integer c_units  = 20     from [1:inf);

    // the 5 kHz mode switches a second set of units into each integrator
    parameter integer c_added_units = 20 from [0:inf);
    parameter integer sel_5k        = 0  from [0:1];

    // estimated wire and bottom-plate loads of the schematic
    parameter real c_vg_wire  = 50e-15  from [0:inf);
    parameter real c_out_wire = 470e-15 from [0:inf);

    real r1, r2, r3, rq, cint;

    analog begin
        r1   = r1_units * r_unit;
        r2   = r2_units * r_unit;
        r3   = r3_units * r_unit;
        rq   = rq_units * r_unit;
        cint = (c_units + sel_5k * c_added_units) * c_unit;

        // integrator A
        `RESISTOR(inp, ga_n, r1)
        `RESISTOR(inn, ga_p, r1)
        `RESISTOR(outn, ga_n, r3)
        `RESISTOR(outp, ga_p, r3)
        `RESISTOR(ga_n, va_p, rq)
        `RESISTOR(ga_p, va_n, rq)
        I(ga_n, va_p) <+ cint * ddt(V(ga_n, va_p));
        I(ga_p, va_n) <+ cint * ddt(V(ga_p, va_n));
        `NOISE_NODE(a_nz)
        `OTA(ga_p, ga_n, a_nz, a_gp, a_gn, a_zp, a_zn, va_p, va_n)

        // integrator B
        `RESISTOR(va_p, gb_n, r2)
        `RESISTOR(va_n, gb_p, r2)
        I(gb_n, outp) <+ cint * ddt(V(gb_n, outp));
        I(gb_p, outn) <+ cint * ddt(V(gb_p, outn));
        `NOISE_NODE(b_nz)
        `OTA(gb_p, gb_n, b_nz, b_gp, b_gn, b_zp, b_zn, outp, outn)

        // loads
        I(ga_p, avss) <+ c_vg_wire * ddt(V(ga_p, avss));
        I(ga_n, avss) <+ c_vg_wire * ddt(V(ga_n, avss));
        I(gb_p, avss) <+ c_vg_wire * ddt(V(gb_p, avss));
        I(gb_n, avss) <+ c_vg_wire * ddt(V(gb_n, avss));
        I(va_p, avss) <+ c_out_wire * ddt(V(va_p, avss));
        I(va_n, avss) <+ c_out_wire * ddt(V(va_n, avss));
        I(outp, avss) <+ c_out_wire * ddt(V(outp, avss));
        I(outn, avss) <+ c_out_wire * ddt(V(outn, avss));
    end
endmodule
