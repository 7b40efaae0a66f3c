// =============================================================================
// row_timing.svh   readout row step lengths, in clocks
// =============================================================================
// Read by the sequencer, and by benches/row_timing.tcl for the decks, the
// chain's post script and the model's bench.

localparam int CLOCK_NS            = 50;

localparam int FD_RESET_CLOCKS     = 40;
localparam int SETTLE_CLOCKS       = 30;
localparam int SAMPLE_CLOCKS       = 10;
localparam int TRANSFER_CLOCKS     = 20;
localparam int RELEASE_CLOCKS      = 30;

// The column settles with about 1.6 times the LCG time constant in HCG
// (224 to 261 ns), so an HCG row gives it 16 clocks more: shs then comes
// more than seven time constants after the tx line is off.
localparam int AMPLIFY_CLOCKS      = 30;
localparam int AMPLIFY_HCG_CLOCKS  = 46;
