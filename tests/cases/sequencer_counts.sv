module sequencer #(
    parameter int LNA_COUNT   = 8,
    parameter int CLAMP_COUNT = 11,
    parameter int READY_COUNT = 23
) ();
endmodule
