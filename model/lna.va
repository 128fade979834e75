// differential narrowband model of lna_core with its load coil, about 2.44 GHz
// every voltage is differential, v = V(p, n), and a current i enters at p and leaves at n

`include "constants.vams"
`include "disciplines.vams"

module lna_model(rfp, rfn, sp, sn, outp, outn, vdd);
    inout rfp, rfn, sp, sn, outp, outn, vdd;
    electrical rfp, rfn, sp, sn, outp, outn, vdd;
    electrical channel, tap;

    // series capacitors Cs, RF pins to the sources
    parameter real gcs = 0.0;
    parameter real ccs = 0.0 from [0:inf);

    // what the RF pins see besides Cs
    parameter real grf = 0.0;
    parameter real crf = 0.0;

    // pair two-port, port 1 at the sources, port 2 at the drains
    parameter real g11 = 0.0;
    parameter real c11 = 0.0;
    parameter real g12 = 0.0;
    parameter real c12 = 0.0;
    parameter real g21 = 0.0;
    parameter real c21 = 0.0;

    // transconductor cubic (1/V^2) and input conductance cubic (A/V^3)
    parameter real k3 = 0.0;
    parameter real g3in = 0.0;

    // resonator: coil and tank as parallel L, C, G; G holds the negative conductance, and each
    // cubic moves the conductance or the capacitance by 3/4 of it times the squared amplitude
    parameter real l = 16e-9 from (0:inf);
    parameter real c = 0.0;
    parameter real g = 0.0;
    parameter real g3n = 0.0;
    parameter real c3n = 0.0;

    // centre-tap resistance of the coil, seen by the common mode alone
    parameter real rtap = 1.0 from (0:inf);

    // low-gain shunt
    parameter integer hg = 1 from [0:1];
    parameter real gsh = 0.0;
    parameter real csh = 0.0;
    parameter real g3sh = 0.0;
    parameter real c3sh = 0.0;

    // noise: uncorrelated densities (A^2/Hz) and the channel's share at each port (A/sqrt(Hz)),
    // at the drains in phase and in quadrature at f0
    parameter real noise_in = 0.0 from [0:inf);
    parameter real noise_out = 0.0 from [0:inf);
    parameter real channel_in = 0.0;
    parameter real channel_out = 0.0;
    parameter real channel_out_q = 0.0;
    parameter real f0 = 2.44e9 from (0:inf);

    real vrf, vs, vo, lowgain;

    analog begin
        vrf = V(rfp, rfn);
        vs = V(sp, sn);
        vo = V(outp, outn);
        lowgain = 1 - hg;

        // input coupling
        I(rfp, rfn) <+ gcs * (vrf - vs) + ccs * ddt(vrf - vs);
        I(sp, sn) <+ gcs * (vs - vrf) + ccs * ddt(vs - vrf);
        I(rfp, rfn) <+ grf * vrf + crf * ddt(vrf);

        // pair
        I(sp, sn) <+ g11 * vs + g3in * pow(vs, 3) + c11 * ddt(vs);
        I(sp, sn) <+ g12 * vo + c12 * ddt(vo);
        I(outp, outn) <+ g21 * (vs + k3 * pow(vs, 3)) + c21 * ddt(vs);

        // resonator
        I(outp, outn) <+ g * vo + g3n * pow(vo, 3) + c * ddt(vo) + c3n * ddt(pow(vo, 3));
        V(outp, tap) <+ 0.5 * l * ddt(I(outp, tap));
        V(outn, tap) <+ 0.5 * l * ddt(I(outn, tap));
        I(tap, vdd) <+ V(tap, vdd) / rtap;

        // low-gain shunt
        I(outp, outn) <+ lowgain * (gsh * vo + g3sh * pow(vo, 3) + csh * ddt(vo) + c3sh * ddt(pow(vo, 3)));

        // noise
        I(channel) <+ V(channel);
        I(channel) <+ white_noise(1.0, "channel");
        I(sp, sn) <+ channel_in * V(channel) + white_noise(noise_in, "input");
        I(outp, outn) <+ channel_out * V(channel) + white_noise(noise_out, "output");
        I(outp, outn) <+ channel_out_q * ddt(V(channel)) / (2 * `M_PI * f0);
    end
endmodule
