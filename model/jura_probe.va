// JURA-PROBE pad current against input current, pad voltage and temperature

`include "constants.vams"
`include "disciplines.vams"

module jura_probe_model(iin, pad, vss);
    inout iin, pad, vss;
    electrical iin, pad, vss;

    // input sense: the input current returns to vss through rin
    parameter real rin = 1e3 from (0:inf);

    // copy: 10 (1 + e0(T) + ei Iin)(1 + g (Vpad - vc)) (Iin - loss)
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

    real t, vt_per_ev, current, vpad, error, copy, headroom, law, loss;

    analog begin
        t = $temperature;
        vt_per_ev = `P_K / `P_Q;
        current = V(iin, vss) / rin;
        vpad = V(pad, vss);

        law = pow(t / tl, 3) * limexp(ea / vt_per_ev * (1 / tl - 1 / t));
        loss = il * law;

        error = e0 + e1 * (t - tnom) + ei * current;
        headroom = 1 + limexp((vk + rk * current - vpad) / vh);
        copy = gain * (1 + error) * (1 + g * (vpad - vc)) * (current - loss) / headroom;

        I(iin, vss) <+ current;
        I(pad, vss) <+ copy;
    end
endmodule
