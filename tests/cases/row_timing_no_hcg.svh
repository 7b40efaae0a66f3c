localparam int CLOCK_NS            = 40;
localparam int FD_RESET_CLOCKS     = 10;
localparam int SETTLE_CLOCKS       = 5;
localparam int SAMPLE_CLOCKS       = 3;
localparam int TRANSFER_CLOCKS     = 7;
localparam int RELEASE_CLOCKS      = 9;
localparam int AMPLIFY_CLOCKS      = 20;
