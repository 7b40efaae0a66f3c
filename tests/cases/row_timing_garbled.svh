localparam int CLOCK_NS            = 40;
localparam int AMPLIFY_CLOCKS      = 20;
localparam int AMPLIFY_HCG_CLOCKS  = 3.5;
