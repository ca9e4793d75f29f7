`timescale 1ps / 1ps

module lockdet_tb;

  localparam real UI_16M = 62_500.0;
  localparam real UI_8M = 125_000.0;
  localparam int QUIET = 32;
  // Relock after the idle line starts with VCTRL at the floor clamp and is the
  // slowest, at 215 symbols in the model with the typical parameters; the limit
  // gives it half as much again.
  localparam int LOCK_LIMIT = 325;
  localparam int SETTLED = 64;

  logic din = 1'b0;
  logic en = 1'b0;
  logic rclk, rdata, up, dn, lock;

  nutrec_loop loop (
      .din  (din),
      .en   (en),
      .rclk (rclk),
      .rdata(rdata),
      .up   (up),
      .dn   (dn),
      .lock (lock)
  );

  string stage = "power-up";
  string failed[$];
  int rises = 0;
  int falls = 0;

  task automatic fail(input string check);
    string name;
    name = {check, " (", stage, ")"};
    foreach (failed[i]) if (failed[i] == name) return;
    failed.push_back(name);
    $display("FAIL %s at %0t ps", name, $time);
  endtask

  // own count of quiet symbols at the detector's inputs
  int quiet = 0;

  // RCLK falls as EN falls when the VCO halts high, and the detector, cleared by EN, does not
  // count that edge
  always @(negedge rclk) begin
    if (up || dn || !en) quiet = 0;
    else quiet++;

    // the detector's registers settle within the same time step
    #1;
    if ($isunknown(lock)) fail("flag known");
    else if (lock && quiet == 0) fail("flag falls on the first request");
    else if (lock && quiet < QUIET) fail("flag rises no sooner than 32 quiet symbols");
    else if (!lock && quiet >= QUIET) fail("flag rises after 32 quiet symbols");
  end

  always @(negedge en) begin
    quiet = 0;
    #1;
    if (lock !== 1'b0) fail("flag clears with en");
  end

  logic last = 1'b0;

  always @(lock) begin
    if (lock === 1'b1 && last !== 1'b1) begin
      rises++;
      if (!en) fail("flag stays clear while en is low");
    end
    if (lock === 1'b0 && last === 1'b1) falls++;
    last = lock;
  end

  // clock-edge-modulated line, PRBS7 from the all-ones state
  logic [6:0] prbs = 7'h7f;
  real boundary = 2_100_000.0;

  task automatic send(input int count, input real ui);
    logic bit_;
    repeat (count) begin
      bit_ = prbs[6] ^ prbs[5];
      prbs = {prbs[5:0], bit_};
      if (boundary < $realtime) $fatal(1, "lockdet_tb: symbol boundary %0.0f ps already passed", boundary);
      #(boundary - $realtime) din = 1'b1;
      #((bit_ ? 0.75 : 0.25) * ui) din = 1'b0;
      boundary += ui;
    end
  endtask

  // symbols until the flag takes a level, or the limit
  task automatic send_until(input logic level, input int limit, input real ui, input string check);
    int count;
    for (count = 0; count < limit && lock !== level; count++) send(1, ui);
    if (lock !== level) fail(check);
    else $display("%s: flag %0d after %0d symbols", stage, level, count);
  endtask

  // about 77 us when the flag works, 171 us with every wait to its limit
  initial begin
    #1_000_000_000;
    $fatal(1, "lockdet_tb: still running at %0t ps", $time);
  end

  initial begin
    string path;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "lockdet_tb: no +params=FILE given");

    // first lock after enable
    #2_000_000;
    stage = "first lock";
    en = 1'b1;
    send_until(1'b1, LOCK_LIMIT, UI_16M, "flag rises");
    send(SETTLED, UI_16M);

    // A lag of 0.6 UI or less is pulled in before the falling edge, so it
    // brings no request, and 0.8 UI is used.
    stage = "phase step";
    boundary += 0.8 * UI_16M;
    send_until(1'b0, 8, UI_16M, "flag falls");
    send_until(1'b1, LOCK_LIMIT, UI_16M, "flag rises");
    send(SETTLED, UI_16M);

    // en low for 2 us while the line runs on
    stage = "enable cycle";
    en = 1'b0;
    send(32, UI_16M);
    en = 1'b1;
    send_until(1'b1, LOCK_LIMIT, UI_16M, "flag rises");
    send(SETTLED, UI_16M);

    // idle line for 20 us, then data again
    stage = "idle line";
    #20_000_000;
    if (lock !== 1'b0) fail("flag falls");
    boundary = $realtime + UI_16M;
    send_until(1'b1, LOCK_LIMIT, UI_16M, "flag rises");
    send(SETTLED, UI_16M);

    // rate step from 16 to 8 Mbit/s
    stage = "rate step";
    send_until(1'b0, 8, UI_8M, "flag falls");
    send_until(1'b1, LOCK_LIMIT, UI_8M, "flag rises");
    send(SETTLED, UI_8M);

    $display("flag rose %0d times and fell %0d times", rises, falls);
    foreach (failed[i]) $display("failed: %s", failed[i]);
    $display("failures = %0d", failed.size());
    $finish;
  end

endmodule
