// Frame table of the controller testbenches

    // Frame table
    localparam int FRAME_CYCLES = 1111;
    localparam int SAMPLE_ON    = 1104;
    localparam int SAMPLE_OFF   = 30;
    localparam int TRACK_OFF    = 31;
    localparam int HOLD_ON      = 32;
    localparam int BOOST_OFF    = 48;
    localparam int RAMP_START   = 56;
    localparam int LATCH_ON     = 76;
    localparam int COUNT_START  = 80;
    localparam int RAMP_END     = 1104;
    localparam int HOLD_OFF     = 1104;
    localparam int TRACK_ON     = 1105;

    // Wake-up and synchroniser latency, in clk rising edges
    localparam int WAKE_CYCLES   = 400;
    localparam int RESET_TO_WAIT = 4;
    localparam int PD_TO_WAIT    = 2;
    localparam int PD_TO_HELD    = 3;
