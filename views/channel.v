// Port stub of the channel for wiring it into a larger design. It has no
// behaviour: the model of the channel is model/channel.va. EN is at VDDH logic
// level; with EN low the outputs sit at 0 V and IBIAS keeps flowing into its diode.
module channel (
    inout  wire VDDH,
    inout  wire VSS,
    input  wire VREF,
    input  wire EN,
    input  wire IN,
    input  wire IBIAS,
    output wire OUTP,
    output wire OUTN
);
endmodule
