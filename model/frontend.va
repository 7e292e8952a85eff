`include "constants.vams"
`include "disciplines.vams"

module kimtia_frontend(IN, OUTP, OUTN, VSS);
inout IN, OUTP, OUTN, VSS;
electrical IN, OUTP, OUTN, VSS;
electrical lag, y, z;

parameter real zt0 = 1500 from (0:inf);           // mid-band differential transimpedance, ohm
parameter real f0 = 1.6e9 from (0:inf);           // natural frequency of the pole pair, Hz
parameter real q = 0.6 from (0:inf);              // quality factor of the pole pair
parameter real fhp = 100e3 from (0:inf);          // offset loop high-pass corner, Hz
parameter real in_density = 10e-12 from [0:inf);  // white input noise current, A/sqrt(Hz)
parameter real cin = 200e-15 from [0:inf);        // input capacitance, F
parameter real rin = 10 from (0:inf);             // input resistance, ohm
parameter real vcm = 0.8;                         // output common mode, V

real w0, whp, sensed;

analog begin
    // Zt(s) = zt0 * s/(s + whp) * 1/((1 + s/w1)(1 + s/w2))
    // The poles enter as (1 + s/w1)(1 + s/w2) = 1 + s/(q w0) + s^2/w0^2, with w1 w2 = w0^2
    // and w1 + w2 = w0/q, so that q above 0.5 gives a complex pair.
    w0 = `M_TWO_PI * f0;
    whp = `M_TWO_PI * fhp;

    // input
    I(IN, VSS) <+ V(IN, VSS) / rin + cin * ddt(V(IN, VSS));
    I(IN, VSS) <+ white_noise(in_density * in_density, "input");
    sensed = zt0 * V(IN, VSS) / rin;

    // offset loop high-pass: lag follows the mean and is taken off
    I(lag) <+ ddt(V(lag)) / whp + V(lag) - sensed;

    // pole pair, y'' / w0^2 + y' / (q w0) + y = sensed - lag
    I(y) <+ ddt(V(y)) / w0 - V(z);
    I(z) <+ ddt(V(z)) / w0 + V(y) + V(z) / q - (sensed - V(lag));

    // differential output
    V(OUTP, VSS) <+ vcm + 0.5 * V(y);
    V(OUTN, VSS) <+ vcm - 0.5 * V(y);
end

endmodule
