// Typical figures of the pulser at tt, in ns, shared by the behavioural model and its testbench
// The shrill-pulser datasheet, Electrical characteristics
parameter real DELAY = 4.90;            // trig rising to out rising, 50% to 50%
parameter real TRIGGER_WIDTH = 33.0;    // trigger of the output width row
parameter real OUTPUT_WIDTH = 34.65;    // output width at 50% for that trigger
parameter real DEAD_TIME = 2.57;        // rising dead time, the shortest trigger that gives a pulse
parameter real WAKE_TIME = 1160.0;      // enable to the first full pulse

// trig falling to out falling, 6.55 ns
localparam real FALL_DELAY = DELAY + OUTPUT_WIDTH - TRIGGER_WIDTH;
