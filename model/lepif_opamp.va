// ============================================================================
// lepif_opamp.va  behavioural model of the LEPIF op-amp
// ============================================================================

`include "disciplines.vams"
`include "constants.vams"

module lepif_opamp_va(VDD, VSS, INN, INP, OUT, IBIAS, PD);
    inout VDD, VSS, INN, INP, OUT, IBIAS, PD;
    electrical VDD, VSS, INN, INP, OUT, IBIAS, PD;
    // The internal nodes and the output limits are taken from ground, so VSS
    // must sit at 0 V.
    electrical dom, second, bias, delay;

    // ------------------------------------------------------------------------
    // Parameters and the block bench that sets each
    // ------------------------------------------------------------------------

    parameter real vos       = 0.0     from (-0.1:0.1);   // open loop: V(OUT) - V(INP), DC follower at 0.8 V
    parameter real a0        = 3.0e3   from (1:inf);      // open loop: |A| at 10 Hz
    parameter real gbw       = 200.0e6 from (0:inf);      // open loop: |A| f at 1 MHz
    parameter real fp2       = 400.0e6 from (0:inf);      // open loop: phase where |A| = 1
    parameter real slew_rise = 100.0e6 from (0:inf);      // follower step: 20 to 80 % slope, V/s
    parameter real slew_fall = 100.0e6 from (0:inf);      // follower step, falling
    parameter real vout_high = 1.6;                       // swing sweep: highest V(OUT)
    parameter real vout_low  = 0.2;                       // swing sweep: lowest V(OUT)
    parameter real tau_bias  = 50.0e-9 from (0:inf);      // release: follower time of the transistors
    parameter real t_release = 150.0e-9 from (0:inf);     // release: half-way time of the transistors
    parameter real r_on      = 100.0   from (0:inf);      // power-down: C1 switch resistance
    parameter real r_ibias   = 70.0e3  from (0:inf);      // operating point: V(IBIAS) over I(IBIAS)
    parameter real idd_on    = 1.8e-3  from (0:inf);      // operating point: I(VDD)
    parameter real idd_off   = 1.0e-7  from (0:inf);      // power-down: I(VDD)

    // fixed shapes
    parameter real c_dom     = 1.0e-12;                   // dominant node, scales gm only
    parameter real r_out     = 1.0;                       // a0 and fp2 are taken loaded
    parameter real v_smooth  = 0.005;                     // knee of the output limits
    parameter real v_logic   = 0.02;                      // width of the PD threshold
    parameter real t_reset   = 2.0e-9;                    // delay discharge in power-down
    parameter real r_park    = 1.0e3;                     // dominant node held at OUT in power-down

    real gm, r_dom, i_rise, i_fall, v_mid, v_in, i_in;
    real enable, pd_on, released, g_switch, g_limit;

    // ------------------------------------------------------------------------
    // Smooth limits
    // ------------------------------------------------------------------------

    analog function real softplus;
        input x;
        real x;
        begin
            if (x > 0)
                softplus = x + ln(1 + exp(-x));
            else
                softplus = ln(1 + exp(x));
        end
    endfunction

    analog function real sigmoid;
        input x;
        real x;
        begin
            if (x > 0)
                sigmoid = 1 / (1 + exp(-x));
            else
                sigmoid = exp(x) / (1 + exp(x));
        end
    endfunction

    analog function real saturate;
        input x, rise, fall;
        real x, rise, fall;
        begin
            if (x > 0)
                saturate = rise * tanh(x / rise);
            else
                saturate = fall * tanh(x / fall);
        end
    endfunction

    analog begin
        gm      = `M_TWO_PI * gbw * c_dom;
        r_dom   = a0 / gm;
        i_rise  = slew_rise * c_dom;
        i_fall  = slew_fall * c_dom;
        v_mid   = 0.5 * (vout_high + vout_low);
        g_limit = 100 * gm;

        // power-down pin and wake-up states
        pd_on    = sigmoid((V(PD, VSS) - 0.5 * V(VDD, VSS)) / v_logic);
        I(bias)  <+ V(bias) - (1 - pd_on) + tau_bias * ddt(V(bias));
        enable   = sigmoid((V(bias) - 0.5) / 0.02);
        I(delay) <+ (V(delay) - 2 * (1 - pd_on)) * (`M_LN2 / t_release + pd_on / t_reset)
                    + ddt(V(delay));
        released = sigmoid((V(delay) - 1) / 0.02);

        // input stage into the dominant node
        v_in = V(INP, INN) + vos;
        i_in = enable * saturate(gm * v_in, i_rise, i_fall);
        I(dom) <+ -i_in + (V(dom) - v_mid) / r_dom + c_dom * ddt(V(dom));
        I(dom) <+ (1 - enable) * (V(dom) - V(OUT, VSS)) / r_park;
        I(dom) <+ g_limit * v_smooth * (softplus((V(dom) - vout_high) / v_smooth)
                                        - softplus((vout_low - V(dom)) / v_smooth));

        // second pole and output stage
        I(second) <+ V(second) - V(dom) + ddt(V(second)) / (`M_TWO_PI * fp2);
        I(OUT, VSS) <+ enable * (V(OUT, VSS) - V(second)) / r_out + 1e-9 * V(OUT, VSS);

        // C1 switch
        g_switch = (1 - released) / r_on + 1e-12;
        I(INN, OUT) <+ g_switch * V(INN, OUT);

        // supply and bias pins
        I(VDD, VSS)   <+ idd_off + enable * idd_on;
        I(IBIAS, VSS) <+ (1 - pd_on) * V(IBIAS, VSS) / r_ibias + 1e-9 * V(IBIAS, VSS);
    end
endmodule
