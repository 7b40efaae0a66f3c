// row timing with unequal step lengths, for tests
localparam int CLOCK_NS            = 40;
localparam int FD_RESET_CLOCKS     = 10;
localparam int SETTLE_CLOCKS       = 5;
localparam int SAMPLE_CLOCKS       = 3;   // reset sample
localparam int TRANSFER_CLOCKS     = 7;

localparam int RELEASE_CLOCKS      = 9;
localparam int AMPLIFY_CLOCKS      = 20;
localparam int AMPLIFY_HCG_CLOCKS  = 35;
