// MAHLO behavioural model
//
// Usage: compile with `make model` (build/model/mahlo.osdi), load the fitted card of a corner and
// the compiled model in the deck, and instantiate it between the supply, ground, reference and output:
//
//   .include build/model/tt/mahlo_fit.lib
//   nldo VIN 0 VREF VOUT mahlo_fit
//   .control
//   pre_osdi build/model/mahlo.osdi
//
// The card holds the 100 pF output capacitor and the bleed, so the deck adds only its own load.
// Every parameter is fitted per corner by mahlo/fit.py, so no temperature law is carried.

`include "constants.vams"
`include "disciplines.vams"

module mahlo_ldo(VIN, VSS, VREF, VOUT);
    inout VIN, VSS, VREF, VOUT;
    electrical VIN, VSS, VREF, VOUT;

    // feedback tap, mirror-side folding node, mirror node, first-stage output, stage-2 source, pass gate
    electrical fb, fm, dm, x, s2, gate;

    // input-referred noise voltage, across a 1 Ohm branch
    electrical noise_in;

    // divider
    parameter real beta = 0.75 from (0:1);
    parameter real r_divider = 60e3 from (0:inf);
    parameter real r_feedback = 12e3 from (0:inf);
    parameter real c_feedback = 0.3e-12 from [0:inf);

    // input pair and first-stage output
    parameter real gm1 = 56e-6 from (0:inf);
    parameter real i_tail = 5e-6 from (0:inf);
    // tail current: a floor and a share of the pass current, through a sense copy of the pass device
    parameter real i_tail_floor = 2.5e-6 from (0:inf);
    parameter real tail_share = 0.0;
    parameter real v_offset = 0.0;
    parameter real x_reference = 0.6;
    parameter real g_x_out = 0.5e-6 from (0:inf);
    parameter real g_x_floor = 0.0 from [0:inf);
    parameter real v_x_floor = 0.1 from (0:inf);
    parameter real c_x = 1.7e-12 from [0:inf);
    parameter real c_x_gate = 0.1e-12 from [0:inf);
    parameter real c_x_source = 0.5e-12 from [0:inf);
    parameter real c_source = 0.0 from [0:inf);
    parameter real x_low = 0.25;
    parameter real x_high_drop = 0.45;

    // cascode buffer, Miller capacitor and mirror
    parameter real cc = 2e-12 from [0:inf);
    parameter real gm_cascode = 0.4e-3 from (0:inf);
    parameter real gmb_cascode = 0.0 from [0:inf);
    parameter real i_cascode = 25e-6 from (0:inf);
    parameter real c_fm = 0.2e-12 from [0:inf);
    parameter real gm_mirror = 0.1e-3 from (0:inf);
    parameter real c_dm = 0.3e-12 from [0:inf);
    parameter real mirror_gain = 1.0 from (0:inf);

    // second stage with its source resistor, and the standing current into GATE
    parameter real k_stage2 = 1e-3 from (0:inf);
    parameter real vt_stage2 = 0.5;
    parameter real slope_stage2 = 0.07 from (0:inf);
    parameter real theta_stage2 = 0.0 from [0:inf);
    parameter real r_stage2 = 190 from (0:inf);
    parameter real lambda_stage2 = 0.0 from [0:inf);
    parameter real vds_stage2 = 0.5;
    parameter real i_standing = 60e-6 from [0:inf);
    parameter real g_standing = 0.0 from [0:inf);
    parameter real vsd_standing = 0.8;

    // diode that the pass device mirrors, at its own Vsd = Vsg
    parameter real k_diode = 1e-4 from (0:inf);
    parameter real vt_diode = 0.5;
    parameter real slope_diode = 0.07 from (0:inf);
    parameter real theta_diode = 0.0 from [0:inf);

    // pass device: channel current, and output conductance that follows it
    parameter real k_pass = 1e-3 from (0:inf);
    parameter real vt_pass = 0.5;
    parameter real slope_pass = 0.07 from (0:inf);
    parameter real theta_pass = 0.0 from [0:inf);
    parameter real gds_pass_reference = 1e-3 from [0:inf);
    parameter real i_pass_reference = 10e-3 from (0:inf);
    parameter real gds_pass_exponent = 1.0 from [0:inf);
    parameter real vsd_pass = 0.6;
    parameter real c_gate_source = 1e-12 from [0:inf);
    parameter real c_gate_drain = 0.3e-12 from [0:inf);
    parameter real c_gate = 0.3e-12 from [0:inf);
    parameter real c_drain_body = 0.5e-12 from [0:inf);

    // supply coupling into the first stage
    parameter real vin_reference = 1.8;
    parameter real g_supply = 0.0;
    parameter real g_supply_slope = 0.0;
    parameter real g_supply_curvature = 0.0;
    parameter real g_common = 0.0;
    parameter real c_fm_supply = 0.0 from [0:inf);
    parameter real c_x_supply = 0.0 from [0:inf);

    // output capacitor with the wiring at VOUT, and the bleed
    parameter real c_out = 100e-12 from (0:inf);
    parameter real i_bleed = 123e-6 from [0:inf);

    // input-referred noise: white floor, flicker at 1 Hz and its exponent, divider floor
    parameter real noise_white = 1e-15 from [0:inf);
    parameter real noise_flicker = 1e-12 from [0:inf);
    parameter real flicker_exponent = 0.85 from (0:3);
    parameter real noise_divider = 0.0 from [0:inf);

    // clamp of X at the ends of its range
    parameter real g_clamp = 1e-4 from (0:inf);
    parameter real v_clamp = 0.005 from (0:inf);

    real vd, i_tail_now, i_half, i_cascode_change, v_supply, u_x, i_x, i_stage2, i_channel, g_drain;

    analog function real softplus;
        input z;
        real z;
        softplus = max(z, 0.0) + ln(1.0 + exp(-abs(z)));
    endfunction

    // weak to strong inversion, with mobility reduction
    analog function real ekv;
        input v, k, vt, slope, theta;
        real v, k, vt, slope, theta, f;
        begin
            f = softplus((v - vt) / slope);
            ekv = k * f * f / (1.0 + theta * slope * f);
        end
    endfunction

    analog begin
        // divider and the Thevenin of its tap at the amplifier input
        I(VOUT, VSS) <+ V(VOUT, VSS) / r_divider;
        I(fb, VSS) <+ (V(fb, VSS) - beta * V(VOUT, VSS)) / r_feedback;
        I(fb, VSS) <+ c_feedback * ddt(V(fb, VSS));

        // input-referred noise
        I(noise_in, VSS) <+ V(noise_in, VSS);
        I(noise_in, VSS) <+ white_noise(noise_white, "amplifier_white");
        I(noise_in, VSS) <+ flicker_noise(noise_flicker, flicker_exponent, "amplifier_flicker");
        I(noise_in, VSS) <+ white_noise(noise_divider, "divider");

        // pass device's channel current, valid in saturation
        i_channel = ekv(V(VIN, gate), k_pass, vt_pass, slope_pass, theta_pass);

        // input pair, half its differential current on each side
        // gm1 is fitted at the reference load's tail i_tail and follows the tail's current. The share is
        // bounded at four times the reference current, which keeps the operating-point search away from pass
        // currents far outside the model's range; at ss_cold it otherwise found VOUT at 2.25 V.
        vd = V(VREF, VSS) - V(fb, VSS) + V(noise_in, VSS) - v_offset;
        i_tail_now = i_tail_floor + tail_share * 4.0 * i_pass_reference * tanh(i_channel / (4.0 * i_pass_reference));
        i_half = 0.5 * i_tail_now * tanh(gm1 * vd / i_tail);

        // mirror side: Cc into the cascode's source, the cascode into the mirror diode
        // The cascode's body is at VIN, so its source follows VIN by gmb / (gm + gmb). Its current
        // change stops at minus its bias, where a fast fall of VOUT pulls fm down and cuts it off.
        v_supply = V(VIN, VSS) - vin_reference;
        i_cascode_change = 0.05 * i_cascode
                           * softplus((i_cascode + gm_cascode * V(fm, VSS) - gmb_cascode * v_supply) / (0.05 * i_cascode))
                           - i_cascode;
        I(fm, VSS) <+ i_half + i_cascode_change + c_fm * ddt(V(fm, VSS));
        I(VOUT, fm) <+ cc * ddt(V(VOUT, fm));
        I(dm, VSS) <+ -i_cascode_change + gm_mirror * V(dm, VSS) + c_dm * ddt(V(dm, VSS));

        // X: mirror output, output-side cascode, and an output conductance that rises toward the mirror's floor
        u_x = V(x, VSS) - x_reference;
        i_x = g_x_out * u_x + g_x_floor * v_x_floor * (1.0 - limexp(-u_x / v_x_floor));
        I(x, VSS) <+ mirror_gain * gm_mirror * V(dm, VSS) - i_half + i_x + c_x * ddt(V(x, VSS));
        I(x, gate) <+ c_x_gate * ddt(V(x, gate));
        I(x, s2) <+ c_x_source * ddt(V(x, s2));

        // supply current into both folding nodes, and what of it reaches X alone
        I(VIN, fm) <+ g_common * v_supply + c_fm_supply * ddt(V(VIN, fm));
        I(VIN, x) <+ (g_common + g_supply + g_supply_slope * u_x + g_supply_curvature * u_x * u_x) * v_supply;
        I(VIN, x) <+ c_x_supply * ddt(V(VIN, x));

        // clamp X between the mirror's floor and the output cascode's ceiling below VIN
        I(x, VSS) <+ g_clamp * v_clamp * (softplus((V(x, VSS) - V(VIN, VSS) + x_high_drop) / v_clamp)
                                          - softplus((x_low - V(x, VSS)) / v_clamp));

        // second stage, degenerated
        i_stage2 = ekv(V(x, s2), k_stage2, vt_stage2, slope_stage2, theta_stage2)
                   * (1.0 + lambda_stage2 * (V(gate, s2) - vds_stage2));
        I(gate, s2) <+ i_stage2;
        I(s2, VSS) <+ V(s2, VSS) / r_stage2 + c_source * ddt(V(s2, VSS));

        // GATE: standing current and the diode from VIN
        I(VIN, gate) <+ i_standing + g_standing * (V(VIN, gate) - vsd_standing);
        I(VIN, gate) <+ ekv(V(VIN, gate), k_diode, vt_diode, slope_diode, theta_diode);
        I(VIN, gate) <+ c_gate_source * ddt(V(VIN, gate));
        I(gate, VSS) <+ c_gate * ddt(V(gate, VSS));
        I(gate, VOUT) <+ c_gate_drain * ddt(V(gate, VOUT));

        // pass device, its channel current from above
        g_drain = gds_pass_reference * pow(i_channel / i_pass_reference + 1e-12, gds_pass_exponent);
        I(VIN, VOUT) <+ i_channel + g_drain * (V(VIN, VOUT) - vsd_pass);
        I(VIN, VOUT) <+ c_drain_body * ddt(V(VIN, VOUT));

        // output capacitor and bleed
        I(VOUT, VSS) <+ c_out * ddt(V(VOUT, VSS));
        I(VOUT, VSS) <+ i_bleed * tanh(V(VOUT, VSS) / 0.1);
    end
endmodule
