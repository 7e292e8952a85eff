// Port stub of the front end for wiring it into a larger design. It has no
// behaviour: the model of the front end is model/frontend.va.
module frontend (
    inout  wire VDD,
    inout  wire VSS,
    input  wire IN,
    input  wire IBIAS,
    output wire OUTP,
    output wire OUTN
);
endmodule
