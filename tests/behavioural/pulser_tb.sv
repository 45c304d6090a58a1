// Self-checking testbench of the pulser's behavioural model
`timescale 1ns/1ps

module pulser_tb;

`include "pulser_timing.vh"

localparam real TOLERANCE = 0.010;
localparam real SAMPLE = 0.050;
localparam real WATCHDOG = 100000.0;
`ifdef USE_POWER_PINS
localparam string BUILD = "power pins";
`else
localparam string BUILD = "no power pins";
`endif

reg trig = 1'b0;
reg en = 1'b0;
wire out;

`ifdef USE_POWER_PINS
reg vdd_level = 1'b0;
reg vdd5_level = 1'b0;
reg vh_level = 1'b0;
reg vss_level = 1'b0;
wire vdd = vdd_level;
wire vdd5 = vdd5_level;
wire vh = vh_level;
wire vss = vss_level;
wire [3:0] supplies = {vdd, vdd5, vh, vss};

pulser dut (.vdd(vdd), .vdd5(vdd5), .vh(vh), .vss(vss), .trig(trig), .en(en), .out(out));
`else
wire [3:0] supplies = 4'b1110;

pulser dut (.trig(trig), .en(en), .out(out));
`endif

// edges of out
int edges = 0;
realtime rose_at = -1.0;
realtime fell_at = -1.0;

always @(out) begin
    edges++;
    if (out === 1'b1)
        rose_at = $realtime;
    else if (out === 1'b0)
        fell_at = $realtime;
end

// out must be 0 or 1 at every sample where the inputs and supplies are
int samples = 0;

always #(SAMPLE) begin
    samples++;
    if (!$isunknown({trig, en, supplies}) && $isunknown(out))
        $fatal(1, "FAIL: out is %b at %0.3f ns with trig %b, en %b, supplies %b",
               out, $realtime, trig, en, supplies);
end

// checks
int checks = 0;

task automatic check(input bit ok, input string what);
    checks++;
    if (!ok)
        $fatal(1, "FAIL at %0.3f ns: %s", $realtime, what);
endtask

task automatic check_time(input realtime measured, input real expected, input string what);
    check(measured > expected - TOLERANCE && measured < expected + TOLERANCE,
          $sformatf("%s is %0.3f ns, expected %0.3f ns", what, measured, expected));
endtask

// A step that runs late must fail here, because a negative delay would stall the testbench.
task automatic wait_until(input realtime target, input string what);
    check(target >= $realtime, $sformatf("%s: %0.3f ns is already past", what, target));
    #(target - $realtime);
endtask

initial begin
    #(WATCHDOG);
    $fatal(1, "FAIL: the testbench is still running at %0.3f ns", $realtime);
end

// Inputs leave x or z only half a sample away from the sampling grid, because a sample in the same
// time step could see the new input before out has followed it.
task automatic off_grid;
    int picoseconds;
    picoseconds = $rtoi($realtime * 1000.0 + 0.5);
    #((((25 - picoseconds % 50) + 50) % 50) * 0.001);
endtask

// triggers
realtime trig_rose;
realtime trig_fell;

task automatic trigger(input real width);
    check(width > 0.0, $sformatf("trigger of %0.3f ns", width));
    trig = 1'b1;
    trig_rose = $realtime;
    #(width);
    trig = 1'b0;
    trig_fell = $realtime;
    #(FALL_DELAY + 10.0);
endtask

task automatic expect_pulse(input real width, input string what);
    int edges_before;
    edges_before = edges;
    trigger(width);
    check(edges == edges_before + 2, $sformatf("%s: %0d edges on out, expected 2", what, edges - edges_before));
    check_time(rose_at - trig_rose, DELAY, {what, ", rising delay"});
    check_time(fell_at - trig_fell, FALL_DELAY, {what, ", falling delay"});
    check(out === 1'b0, {what, ", out low after the pulse"});
endtask

task automatic expect_none(input real width, input string what);
    int edges_before;
    edges_before = edges;
    check(out === 1'b0, {what, ", out low before the trigger"});
    trigger(width);
    check(edges == edges_before && out === 1'b0, $sformatf("%s: %0d edges on out, expected none", what, edges - edges_before));
endtask

task automatic wake;
    en = 1'b1;
    #(WAKE_TIME + 10.0);
endtask

// en or a supply drops in the middle of a pulse
task automatic start_pulse(input string what);
    trig = 1'b1;
    #(DELAY + 5.0);
    check(out === 1'b1, {what, ", out high before the cut"});
endtask

task automatic finish_cut(input realtime cut, input string what);
    check(out === 1'b0 && fell_at == cut, $sformatf("%s: out fell at %0.3f ns, cut at %0.3f ns", what, fell_at, cut));
    #20.0;
    trig = 1'b0;
    #(FALL_DELAY + 10.0);
    check(out === 1'b0, {what, ", out low after the trigger"});
endtask

`ifdef USE_POWER_PINS
task automatic set_supply(input int index, input logic level);
    case (index)
        0: vdd_level = level;
        1: vdd5_level = level;
        2: vh_level = level;
        3: vss_level = level;
    endcase
endtask
`endif

initial begin
    realtime enabled;
    realtime cut;
    int edges_before;

`ifdef USE_POWER_PINS
    // power-up with en low
    #10.0;
    check(out === 1'b0, "out low with every supply off");
    vdd_level = 1'b1;
    #10.0;
    vh_level = 1'b1;
    #10.0;
    vdd5_level = 1'b1;
    #10.0;
`else
    #40.0;
`endif
    check(out === 1'b0, "out low with en low");

    // wake-up
    edges_before = edges;
    en = 1'b1;
    enabled = $realtime;
    #100.0;
    expect_none(TRIGGER_WIDTH, "trigger 100 ns after en");
    wait_until(enabled + WAKE_TIME - 0.020, "trigger 20 ps before the wake-up time");
    expect_none(TRIGGER_WIDTH, "trigger 20 ps before the wake-up time");
    check(edges == edges_before, "out low through the wake-up");
    wait_until(enabled + WAKE_TIME + 2 * TRIGGER_WIDTH, "first trigger after the wake-up time");
    expect_pulse(TRIGGER_WIDTH, "first trigger after the wake-up time");

    // known answers, the datasheet's typical figures written out: 5.44 ns of delay, 35.55 ns of output
    // for a 33 ns trigger, 3.04 ns of dead time and 1.16 us from en to the first pulse
    #50.0;
    trigger(33.0);
    check_time(rose_at - trig_rose, 5.44, "known answer, delay");
    check_time(fell_at - rose_at, 35.55, "known answer, output width");
    check_time(fell_at - trig_fell, 7.99, "known answer, falling delay");
    edges_before = edges;
    trigger(3.03);
    check(edges == edges_before, "known answer, 3.03 ns trigger filtered");
    trigger(3.05);
    check(edges == edges_before + 2, "known answer, 3.05 ns trigger taken");
    en = 1'b0;
    #20.0;
    en = 1'b1;
    enabled = $realtime;
    wait_until(enabled + 1159.98, "known answer, wake-up");
    trigger(10.0);
    check(edges == edges_before + 2, "known answer, trigger 20 ps before 1.16 us ignored");
    en = 1'b0;
    #20.0;
    en = 1'b1;
    enabled = $realtime;
    wait_until(enabled + 1160.02, "known answer, wake-up");
    trigger(10.0);
    check(edges == edges_before + 4, "known answer, trigger 20 ps after 1.16 us taken");

    // exact delays on both edges
    #50.0;
    expect_pulse(TRIGGER_WIDTH, "trigger of the width row");
    expect_pulse(100.0, "100 ns trigger");

    // shortest trigger
    expect_none(DEAD_TIME - 0.010, "trigger 10 ps shorter than the dead time");
    expect_none(1.5, "1.5 ns trigger");
    expect_pulse(DEAD_TIME + 0.010, "trigger 10 ps longer than the dead time");
    check_time(fell_at - rose_at, DEAD_TIME + 0.010 + FALL_DELAY - DELAY, "output width of the shortest trigger");

    // a short gap merges two triggers and a longer one does not
    edges_before = edges;
    trig = 1'b1;
    trig_rose = $realtime;
    #20.0;
    trig = 1'b0;
    #1.0;
    trig = 1'b1;
    #20.0;
    trig = 1'b0;
    trig_fell = $realtime;
    #(FALL_DELAY + 10.0);
    check(edges == edges_before + 2, "1 ns gap, one pulse");
    check_time(fell_at - trig_fell, FALL_DELAY, "1 ns gap, falling delay");
    edges_before = edges;
    trig = 1'b1;
    #20.0;
    trig = 1'b0;
    trig_fell = $realtime;
    #3.0;
    trig = 1'b1;
    trig_rose = $realtime;
    #20.0;
    trig = 1'b0;
    #(FALL_DELAY + 10.0);
    check(edges == edges_before + 4, "3 ns gap, two pulses");
    check_time(rose_at - trig_rose, DELAY, "3 ns gap, delay of the second pulse");

    // en low cuts a pulse at once and holds out low
    start_pulse("en cut");
    en = 1'b0;
    cut = $realtime;
    #0.001;
    finish_cut(cut, "en cut");
    expect_none(TRIGGER_WIDTH, "trigger with en low");

    // an enable shorter than the wake-up time leaves the macro asleep, and the next one starts over
    en = 1'b1;
    #(WAKE_TIME - 10.0);
    en = 1'b0;
    #20.0;
    expect_none(TRIGGER_WIDTH, "trigger after a short enable");
    en = 1'b1;
    #100.0;
    expect_none(TRIGGER_WIDTH, "trigger 100 ns into the next enable");
    en = 1'b0;
    #20.0;

    // a trigger 20 ps after the wake-up time is taken
    en = 1'b1;
    #(WAKE_TIME + 0.020);
    expect_pulse(TRIGGER_WIDTH, "trigger 20 ps after the wake-up time");
    en = 1'b0;
    #20.0;

    // a trigger already high at wake-up waits until it falls
    trig = 1'b1;
    #10.0;
    edges_before = edges;
    wake;
    check(edges == edges_before && out === 1'b0, "trigger high through the wake-up, out low");
    trig = 1'b0;
    #(FALL_DELAY + 10.0);
    check(edges == edges_before, "trigger high through the wake-up, no pulse when it falls");
    expect_pulse(TRIGGER_WIDTH, "next trigger after the wake-up");

    // x on trig while ready
    off_grid;
    trig = 1'bx;
    #1.0;
    check(out === 1'bx, "trig at x while ready, out x");
    off_grid;
    trig = 1'b0;
    #0.001;
    check(out === 1'b0, "trig back to 0, out low");
    #20.0;

`ifdef USE_POWER_PINS
    // every supply off cuts a pulse at once, and the macro wakes again once it is back
    for (int index = 0; index < 4; index++) begin
        string name;
        name = $sformatf("supply %0d of vdd, vdd5, vh, vss off", index);
        start_pulse(name);
        set_supply(index, index == 3);
        cut = $realtime;
        #0.001;
        finish_cut(cut, name);
        set_supply(index, index != 3);
        #100.0;
        expect_none(TRIGGER_WIDTH, {name, ", trigger before the wake-up"});
        #(WAKE_TIME);
        expect_pulse(TRIGGER_WIDTH, {name, ", trigger after the wake-up"});
    end

    // a supply at x or z makes out x, and one that is off wins
    off_grid;
    vdd5_level = 1'bx;
    #1.0;
    check(out === 1'bx, "vdd5 at x, out x");
    vh_level = 1'b0;
    #1.0;
    check(out === 1'b0, "vdd5 at x and vh off, out low");
    vh_level = 1'b1;
    vdd5_level = 1'bz;
    #1.0;
    check(out === 1'bx, "vdd5 at z, out x");
    off_grid;
    vdd5_level = 1'b1;
    #0.001;
    check(out === 1'b0, "vdd5 back, out low");
    #100.0;
    expect_none(TRIGGER_WIDTH, "trigger before the wake-up after vdd5 at z");
    #(WAKE_TIME);
    expect_pulse(TRIGGER_WIDTH, "trigger after the wake-up after vdd5 at z");
`endif

    // en at x makes out x
    off_grid;
    en = 1'bx;
    #1.0;
    check(out === 1'bx, "en at x, out x");
    off_grid;
    en = 1'b0;
    #0.001;
    check(out === 1'b0, "en low, out low");
    #20.0;

    check(samples > 1000, $sformatf("only %0d samples of out", samples));
    $display("PASS pulser_tb, %s: %0d checks, %0d samples of out", BUILD,
             checks, samples);
    $finish;
end

endmodule
