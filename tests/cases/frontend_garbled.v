module frontend (
    inout  wire VDD,
    inout  wire VSS,
    input  wire IN,
    input  wire IBIAS
    output wire OUTP,
