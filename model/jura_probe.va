// JURA-PROBE pad current against input current, pad voltage, temperature and range

`include "constants.vams"
`include "disciplines.vams"

module jura_probe_model(iin, range, pad, vss);
    inout iin, pad, vss;
    input range;
    electrical iin, range, pad, vss;

    // input sense: the input current returns to vss through rin
    parameter real rin = 1e3 from (0:inf);

    // The range is a pin, as on the port, so that the level the controller drives picks the
    // parameter set and one instance follows a range switch. It draws no current.
    parameter real vrange = 0.9;

    // copy: gain (1 + e0(T) + ei Iin)(1 + g (Vpad - vc)) (Iin - loss)
    parameter real gain = 10 from (0:inf);
    parameter real e0 = 0;
    parameter real e1 = 0;
    parameter real ei = 0;
    parameter real g = 0;
    parameter real vc = 2.3;
    parameter real tnom = 300.15 from (0:inf);

    // headroom: the copy falls by 1 / (1 + exp((vk + rk Iin - Vpad) / vh))
    parameter real vk = 0;
    parameter real rk = 0;
    parameter real vh = 0.1 from (0:inf);

    // input loss ahead of N1: il (T / tl)^3 exp(ea q / k (1 / tl - 1 / T))
    parameter real il = 0;
    parameter real ea = 1.12 from [0:inf);
    parameter real tl = 398.15 from (0:inf);

    // low range (range high): the same terms for N1a alone
    parameter real gain_low = 100 from (0:inf);
    parameter real e0_low = 0;
    parameter real e1_low = 0;
    parameter real ei_low = 0;
    parameter real g_low = 0;
    parameter real vk_low = 0;
    parameter real rk_low = 0;
    parameter real vh_low = 0.1 from (0:inf);
    parameter real il_low = 0;
    parameter real ea_low = 1.12 from [0:inf);

    real t, vt_per_ev, current, vpad, error, copy, headroom, law, loss;
    real active_gain, active_e0, active_e1, active_ei, active_g;
    real active_vk, active_rk, active_vh, active_il, active_ea;

    analog begin
        t = $temperature;
        vt_per_ev = `P_K / `P_Q;
        current = V(iin, vss) / rin;
        vpad = V(pad, vss);

        // parameter set
        if (V(range, vss) > vrange) begin
            active_gain = gain_low;
            active_e0 = e0_low;
            active_e1 = e1_low;
            active_ei = ei_low;
            active_g = g_low;
            active_vk = vk_low;
            active_rk = rk_low;
            active_vh = vh_low;
            active_il = il_low;
            active_ea = ea_low;
        end else begin
            active_gain = gain;
            active_e0 = e0;
            active_e1 = e1;
            active_ei = ei;
            active_g = g;
            active_vk = vk;
            active_rk = rk;
            active_vh = vh;
            active_il = il;
            active_ea = ea;
        end

        law = pow(t / tl, 3) * limexp(active_ea / vt_per_ev * (1 / tl - 1 / t));
        loss = active_il * law;

        error = active_e0 + active_e1 * (t - tnom) + active_ei * current;
        headroom = 1 + limexp((active_vk + active_rk * current - vpad) / active_vh);
        copy = active_gain * (1 + error) * (1 + active_g * (vpad - vc)) * (current - loss) / headroom;

        I(iin, vss) <+ current;
        I(pad, vss) <+ copy;
    end
endmodule
