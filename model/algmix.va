// ======================================================================
// algmix.va: behavioural model of the algmix downconverter
// ======================================================================
//
// The model maps its RF input straight to the IF output, with the
// frequency translation taken out: a tone at f_if on rf_in stands for
// the RF tone at f_rf and appears at if_p/if_n at f_if. Drive it at the
// IF. The LO is a parameter of the conversion, not a signal.
//
// The input admittance is that of the pin at f_rf, scaled so that the
// model shows it at f_if. The input carries no DC, so a bench needs no
// DC block in front of it.

`include "constants.vams"
`include "disciplines.vams"

module algmix(vdd, vss, rf_in, vctl, range, if_p, if_n);
    inout vdd, vss, rf_in, vctl, range, if_p, if_n;
    electrical vdd, vss, rf_in, vctl, range, if_p, if_n;
    electrical flux, noise_in, mix;

    // ------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------

    // the IF at which the model is driven
    parameter real f_if        = 140e6    from (0:inf);
    // input admittance at the RF and input noise
    parameter real g_in        = 20e-3    from [0:inf);
    parameter real b_in        = 0.0;
    parameter real vn_psd      = 1e-19    from [0:inf);
    // transconductor and quad
    parameter real gm_rf       = 20e-3    from (0:inf);
    parameter real v_rf_sat    = 0.2      from (0:inf);
    parameter real commutation = 0.6366   from (0:1);
    // mixer load, differential
    parameter real r_mix       = 560      from (0:inf);
    parameter real c_mix       = 0.0      from [0:inf);
    // VGA transconductance and input limit in each range
    parameter real gm_high     = 5e-3     from (0:inf);
    parameter real gm_low      = 1e-3     from (0:inf);
    parameter real v_sat_high  = 0.3      from (0:inf);
    parameter real v_sat_low   = 0.6      from (0:inf);
    // cubic stiffening of each limit, tanh(u + knee u^3); 0 is a plain tanh
    parameter real knee_high   = 0.0      from [0:0.34);
    parameter real knee_low    = 0.0      from [0:0.34);
    // VGA output conductance against vctl, differential
    parameter real g_fix       = 4e-4     from [0:inf);
    parameter real k_tri       = 5e-3     from [0:inf);
    parameter real v_on        = 0.9;
    parameter real v_soft      = 0.05     from (0:inf);
    parameter real c_out       = 0.0      from [0:inf);
    // output common mode and supply
    parameter real v_cm        = 1.2;
    parameter real g_cm        = 1e-3     from (0:inf);
    parameter real idd         = 11e-3    from [0:inf);
    real i_rf, i_if, select_high, gm_vga, v_sat, knee, u_mix, drive, g_out, c_in, l_in;

    analog begin

        // --------------------------------------------------------------
        // Input match
        // --------------------------------------------------------------
        // A capacitive susceptance is a capacitor at f_if. An inductive
        // one is integrated on the node flux, because a negative capacitor
        // would make the input unstable in a transient.

        c_in = b_in > 0 ? b_in / (2 * `M_PI * f_if) : 0;
        l_in = b_in < 0 ? -1 / (b_in * 2 * `M_PI * f_if) : 0;
        I(rf_in, vss) <+ g_in * V(rf_in, vss) + c_in * ddt(V(rf_in, vss));
        if (b_in < 0) begin
            I(flux) <+ ddt(V(flux)) - V(rf_in, vss);
            I(rf_in, vss) <+ V(flux) / l_in;
        end else
            I(flux) <+ V(flux);

        // input-referred noise voltage, in series with the pin
        I(noise_in) <+ V(noise_in);
        I(noise_in) <+ white_noise(vn_psd, "input");

        // --------------------------------------------------------------
        // Transconductor, quad and mixer load
        // --------------------------------------------------------------

        i_rf = gm_rf * v_rf_sat * tanh((V(rf_in, vss) + V(noise_in)) / v_rf_sat);
        i_if = commutation * i_rf;
        I(mix) <+ V(mix) / r_mix + c_mix * ddt(V(mix)) - i_if;

        // --------------------------------------------------------------
        // VGA
        // --------------------------------------------------------------

        select_high = 0.5 * (1 + tanh((V(range, vss) - 0.5 * V(vdd, vss)) / 0.02));
        gm_vga = gm_low + select_high * (gm_high - gm_low);
        v_sat = v_sat_low + select_high * (v_sat_high - v_sat_low);
        knee = knee_low + select_high * (knee_high - knee_low);
        // triode pMOS across the outputs, turning on as vctl falls below v_on
        drive = (v_on - V(vctl, vss)) / v_soft;
        g_out = g_fix + k_tri * v_soft * (drive > 30 ? drive : ln(1 + exp(drive)));

        u_mix = V(mix) / v_sat;
        I(if_p, if_n) <+ -gm_vga * v_sat * tanh(u_mix + knee * u_mix * u_mix * u_mix);
        I(if_p, if_n) <+ g_out * V(if_p, if_n) + c_out * ddt(V(if_p, if_n));

        // common mode only, so the differential output is not loaded
        I(if_p, vss) <+ g_cm * (0.5 * (V(if_p, vss) + V(if_n, vss)) - v_cm);
        I(if_n, vss) <+ g_cm * (0.5 * (V(if_p, vss) + V(if_n, vss)) - v_cm);

        I(vdd, vss) <+ idd;
    end
endmodule
