`include "constants.vams"
`include "disciplines.vams"

module kimtia_channel(VDDH, VSS, VREF, EN, IN, IBIAS, OUTP, OUTN);
inout VDDH, VSS, VREF, EN, IN, IBIAS, OUTP, OUTN;
electrical VDDH, VSS, VREF, EN, IN, IBIAS, OUTP, OUTN;
electrical reference, ripple, ldo_y, ldo_z, coupled_low, lag, y, z, coupler, trim, stage_y, stage_z;

// front end, as in kimtia_frontend
parameter real zt0 = 1631 from (0:inf);              // mid-band differential transimpedance, ohm
parameter real f0 = 1.61e9 from (0:inf);             // natural frequency of the pole pair, Hz
parameter real q = 0.84 from (0:inf);                // quality factor of the pole pair
parameter real fhp = 85e3 from (0:inf);              // offset loop high-pass corner, Hz
parameter real in_density = 10e-12 from [0:inf);     // white input noise current, A/sqrt(Hz)
parameter real cin = 200e-15 from [0:inf);           // input capacitance, F
parameter real rin = 10 from (0:inf);                // input resistance, ohm

// gain stage
parameter real stage_gain = 2.33 from (0:inf);       // mid-band differential voltage gain
parameter real stage_f0 = 3.12e9 from (0:inf);       // natural frequency of its pole pair, Hz
parameter real stage_q = 0.77 from (0:inf);          // quality factor of its pole pair
parameter real fcouple = 51e3 from (0:inf);          // high-pass corner of the couplers, Hz
parameter real ftrim = 16e3 from (0:inf);            // high-pass corner of the stage's offset loop, Hz
parameter real vcm = 0.442;                          // output common mode at the regulated VDD, V

// ldo
parameter real vdd_ratio = 23.0 / 12.0 from (0:inf); // regulated VDD over VREF
parameter real vref0 = 0.6 from (0:inf);             // VREF at which idd and vcm hold
parameter real tau_start = 2.5e-6 from (0:inf);      // reference filter, the soft start, s
parameter real tau_stop = 50e-9 from (0:inf);        // reference discharge with EN low, s
parameter real en_level = 0.5 from (0:1);            // EN threshold as a share of VDDH
parameter real idd = 5.16e-3 from [0:inf);           // supply current from VDDH, the ldo and the stage's rail together, A
parameter real cvdd = 150e-12 from [0:inf);          // capacitance on VDD, charged from VDDH at start-up, F
parameter real rbias = 16.5e3 from (0:inf);          // IBIAS diode as a resistor, ohm

// supply rejection: VDDH to VDD, then VDD to the differential output
parameter real ldo_dc = 2.0e-3 from [0:inf);         // VDDH to VDD at low frequency
parameter real ldo_fz = 14e3 from (0:inf);           // where the loop gain starts to fall, Hz
parameter real ldo_f0 = 6.4e6 from (0:inf);            // pole pair of the loop crossover and the decoupling, Hz
parameter real ldo_q = 0.023 from (0:inf);
parameter real fe_gain = 0.41 from [0:inf);         // VDD to the front end's differential output at high frequency
parameter real fe_fc = 5.0e6 from (0:inf);           // high-pass corner of the front end's own rejection, Hz

real w0, whp, wz, wl, wf, ws, wc, wt, sensed, on, tau, share, awake, coupled, fe_out;

analog begin
    w0 = `M_TWO_PI * f0;
    whp = `M_TWO_PI * fhp;
    wz = `M_TWO_PI * ldo_fz;
    wl = `M_TWO_PI * ldo_f0;
    wf = `M_TWO_PI * fe_fc;
    ws = `M_TWO_PI * stage_f0;
    wc = `M_TWO_PI * fcouple;
    wt = `M_TWO_PI * ftrim;

    // enable and soft start: EN low empties the reference filter, so VDD and the outputs
    // fall to 0 and no supply current flows
    on = 0.5 * (1 + tanh((V(EN, VSS) - en_level * V(VDDH, VSS)) / 0.02));
    tau = on * tau_start + (1 - on) * tau_stop;
    I(reference) <+ tau * ddt(V(reference)) + V(reference) - on * V(VREF, VSS);
    share = V(reference) / vref0;

    // supply ripple on VDD: ldo_dc (1 + s/wz) / (1 + s/(ldo_q wl) + s^2/wl^2)
    I(ldo_y) <+ ddt(V(ldo_y)) / wl - V(ldo_z);
    I(ldo_z) <+ ddt(V(ldo_z)) / wl + V(ldo_y) + V(ldo_z) / ldo_q - ldo_dc * (V(VDDH, VSS) + ddt(V(VDDH, VSS)) / wz);
    V(ripple) <+ on * V(ldo_y);

    // supply current: the channel at the regulated VDD, and the charge of its decoupling
    I(VDDH, VSS) <+ idd * share + cvdd * vdd_ratio * ddt(V(reference));
    I(IBIAS, VSS) <+ V(IBIAS, VSS) / rbias;

    // the front end's own rejection of VDD ripple, fe_gain s / (s + wf): the ripple less
    // its low-pass part, which the offset loop and the local supplies take out
    I(coupled_low) <+ ddt(V(coupled_low)) / wf + V(coupled_low) - V(ripple);
    coupled = fe_gain * (V(ripple) - V(coupled_low));

    // input
    I(IN, VSS) <+ V(IN, VSS) / rin + cin * ddt(V(IN, VSS));
    I(IN, VSS) <+ white_noise(in_density * in_density, "input");
    sensed = zt0 * V(IN, VSS) / rin;

    // offset loop high-pass and the pole pair of the front end
    I(lag) <+ ddt(V(lag)) / whp + V(lag) - sensed;
    I(y) <+ ddt(V(y)) / w0 - V(z);
    I(z) <+ ddt(V(z)) / w0 + V(y) + V(z) / q - (sensed - V(lag));

    // gain stage: the front end's output with its share of the supply ripple, through the
    // couplers' and the stage loop's high-pass corners, then the stage's pole pair
    fe_out = V(y) + coupled;
    I(coupler) <+ ddt(V(coupler)) / wc + V(coupler) - fe_out;
    I(trim) <+ ddt(V(trim)) / wt + V(trim) - (fe_out - V(coupler));
    I(stage_y) <+ ddt(V(stage_y)) / ws - V(stage_z);
    I(stage_z) <+ ddt(V(stage_z)) / ws + V(stage_y) + V(stage_z) / stage_q
                  - stage_gain * (fe_out - V(coupler) - V(trim));

    // differential output: the channel is awake once VDD is 80 % up, and its outputs
    // fall to 0 with VDD at power-down
    awake = min(share / 0.8, 1.0);
    V(OUTP, VSS) <+ awake * (vcm + 0.5 * V(stage_y));
    V(OUTN, VSS) <+ awake * (vcm - 0.5 * V(stage_y));
end

endmodule
