// ANSLO behavioural model

`include "constants.vams"
`include "disciplines.vams"

module anslo_lna(rf_inp, rf_inn, outp, outn, en, vdd, vss);
    inout rf_inp, rf_inn, outp, outn, en, vdd, vss;
    electrical rf_inp, rf_inn, outp, outn, en, vdd, vss;
    electrical awake;
    branch (vdd, outp) tank_p;
    branch (vdd, outn) tank_n;
    branch (vdd, outp) coil_p;
    branch (vdd, outn) coil_n;

    // Input admittance of each side to vss, in the band
    parameter real gin = 8.8e-3 from [0:inf);
    parameter real cin = 0.5e-12 from [0:inf);

    // Differential swing at the input pair against the swing at the pins, in the band
    parameter real node_gain = 0.6 from (0:inf);

    // Differential output current against the input pair's differential swing
    // The coefficients come from a DC sweep driven from the source EMF, so they
    // carry the cubic of the driven input node as well as that of the devices.
    parameter real gm1 = 20e-3;
    parameter real gm2 = 0;
    parameter real gm3 = -0.1;
    parameter real gm4 = 0;
    parameter real gm5 = 0;

    // Bias current of each output
    parameter real ibias = 0.9e-3 from [0:inf);

    // Tank of each side as parallel R, L and C to vdd
    parameter real rtank = 700 from (0:inf);
    parameter real ltank = 6e-9 from (0:inf);
    parameter real ctank = 0.5e-12 from [0:inf);

    // Output noise current density of each side, white in the band
    parameter real noise_density = 1e-23 from [0:inf);

    // Supply current awake and asleep, and the wake lag
    parameter real isupply = 2.7e-3 from [0:inf);
    parameter real isleep = 6e-9 from [0:inf);
    parameter real tau = 100e-9 from (0:inf);
    parameter real en_width = 20e-3 from (0:inf);

    real target;
    real swing;
    real current;

    analog begin
        // Input admittance
        I(rf_inp, vss) <+ gin * V(rf_inp, vss) + cin * ddt(V(rf_inp, vss));
        I(rf_inn, vss) <+ gin * V(rf_inn, vss) + cin * ddt(V(rf_inn, vss));

        // Lag the bias behind en
        // The state is a voltage from 0 asleep to 1 awake on its own node.
        target = 0.5 * (1 + tanh((V(en, vss) - 0.5 * V(vdd, vss)) / en_width));
        I(awake, vss) <+ V(awake, vss) - target;
        I(awake, vss) <+ ddt(tau * V(awake, vss));

        // Transfer to the outputs
        swing = node_gain * V(rf_inp, rf_inn);
        current = gm1 * swing + gm2 * pow(swing, 2) + gm3 * pow(swing, 3)
                  + gm4 * pow(swing, 4) + gm5 * pow(swing, 5);
        I(outp, vss) <+ V(awake, vss) * (ibias - current / 2);
        I(outn, vss) <+ V(awake, vss) * (ibias + current / 2);

        // Draw the rest of the supply current
        I(vdd, vss) <+ isleep + V(awake, vss) * max(isupply - 2 * ibias - isleep, 0);

        // Tanks
        I(tank_p) <+ V(tank_p) / rtank + ctank * ddt(V(tank_p));
        I(tank_n) <+ V(tank_n) / rtank + ctank * ddt(V(tank_n));
        V(coil_p) <+ ltank * ddt(I(coil_p));
        V(coil_n) <+ ltank * ddt(I(coil_n));

        // Output noise
        I(outp, vss) <+ white_noise(noise_density, "output");
        I(outn, vss) <+ white_noise(noise_density, "output");
    end
endmodule
