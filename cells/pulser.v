// Behavioural model of the shrill-pulser macro for chip-level simulation, with the datasheet's typical
// timing. Once the macro is ready (the wake-up time after en and every supply are up), out follows
// trig with its rising and falling delays, and a trigger shorter than the rising dead time is
// filtered. out is held low while en is low or any supply is off.
`timescale 1ns/1ps

module pulser (
`ifdef USE_POWER_PINS
    inout vdd,
    inout vdd5,
    inout vh,
    inout vss,
`endif
    input trig,
    input en,
    output out
);

`include "pulser_timing.vh"

// supplies
// A supply at x or z makes out x, because a power pin left unconnected or undriven must show up in
// the integrator's simulation rather than read as a macro at rest. A supply that is off wins over one
// at x and holds out low.
`ifdef USE_POWER_PINS
wire power_on = vdd === 1'b1 && vdd5 === 1'b1 && vh === 1'b1 && vss === 1'b0;
wire power_off = vdd === 1'b0 || vdd5 === 1'b0 || vh === 1'b0 || vss === 1'b1;
`else
wire power_on = 1'b1;
wire power_off = 1'b0;
`endif

// wake-up
// ready waits the wake-up time after en and the supplies rise, and drops at once when either falls.
// The delay is inertial, so an enable shorter than the wake-up time never makes the macro ready.
wire ready;
assign #(WAKE_TIME, 0) ready = power_on && en === 1'b1;

// a trigger already high when ready rises waits until it falls
reg armed = 1'b0;
always @(ready or trig)
    if (!ready)
        armed = 1'b0;
    else if (trig === 1'b0)
        armed = 1'b1;

// trigger filter
wire held;
assign #(DEAD_TIME, 0) held = trig === 1'b1;

// output stage
reg held_late = 1'b0;
reg trig_late = 1'b0;
reg drive = 1'b0;

always @(held) held_late <= #(DELAY - DEAD_TIME) held;
always @(trig) trig_late <= #(FALL_DELAY) trig === 1'b1;

always @(posedge held_late)
    if (armed)
        drive = 1'b1;

// A trigger that rises again within FALL_DELAY - DELAY of its fall has already set the output, so
// the two pulses merge instead of the late fall cutting the second one.
always @(negedge trig_late)
    if (!held_late)
        drive = 1'b0;

always @(negedge ready) drive = 1'b0;

// en low or a supply off drops out at once. The macro itself ends a pulse in progress with its normal
// falling sequence, so its output can stay up to the falling delay longer than the model's.
wire unknown = !power_on || $isunknown(en) || (ready && $isunknown(trig));
assign out = power_off ? 1'b0 : unknown ? 1'bx : ready && drive;

endmodule
