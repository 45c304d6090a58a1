// Typical figures of the pulser at tt, in ns, shared by the behavioural model and its testbench
// The shrill-pulser datasheet, Electrical characteristics
parameter real DELAY = 5.44;            // trig rising to out rising, 50% to 50%
parameter real TRIGGER_WIDTH = 33.0;    // trigger of the output width row
parameter real OUTPUT_WIDTH = 35.55;    // output width at 50% for that trigger
parameter real DEAD_TIME = 3.04;        // rising dead time, the view's trigger filter (the macro passes shorter triggers)
parameter real WAKE_TIME = 1160.0;      // enable to the first full pulse

// trig falling to out falling, 7.99 ns
localparam real FALL_DELAY = DELAY + OUTPUT_WIDTH - TRIGGER_WIDTH;
