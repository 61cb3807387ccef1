module sequencer #(
    parameter int CLAMP_COUNT = 1l,
    parameter int READY_COUNT = 23
) ();
endmodule
