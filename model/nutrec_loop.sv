`timescale 1ps / 1ps

module nutrec_loop (
    input  logic din,
    input  logic en,
    output logic rclk,
    output logic rdata,
    output logic up,
    output logic dn,
    output logic lock
);

  localparam real PS = 1e-12;

  // parameters in SI units, from +params=FILE
  real vdd, vpreset;
  real x_16m, t0_16m, td_16m;
  real x_8m, t0_8m, td_8m;
  real icp_up_16m, icp_dn_16m, icp_up_8m, icp_dn_8m;
  real r, c1, c2;
  real pfd_reset;

  // filter state: VCTRL, the R-C1 junction and the time they hold for
  real vctrl, vfilt, t_state;

  // pump currents, set at each event from VCTRL
  real icp_up, icp_dn;

  // present ramp: its start, and the crossing and clock edge it leads to
  real t_ramp, t_cross, t_edge;
  logic [1:0] pump;

  logic ready = 1'b0;

  // parameter file

  string names[$];
  real values[$];

  function automatic real field(input string name, input real scale, input bit zero_allowed);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == name) begin
        if (values[i] < 0.0 || (values[i] == 0.0 && !zero_allowed))
          $fatal(1, "nutrec_loop: %s = %g is out of range", name, values[i]);
        return values[i] * scale;
      end
    $fatal(1, "nutrec_loop: %s is missing from the parameter file", name);
    return 0.0;
  endfunction

  initial begin
    string path, line, name, rest;
    real value;
    int file, count, number;

    if (!$value$plusargs("params=%s", path)) $fatal(1, "nutrec_loop: no +params=FILE given");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "nutrec_loop: cannot open %s", path);
    number = 0;
    while (!$feof(file)) begin
      line = "";
      count = $fgets(line, file);
      number++;
      if (count == 0) continue;
      count = $sscanf(line, "%s", name);
      if (count < 1 || name.substr(0, 0) == "#") continue;
      count = $sscanf(line, "%s = %f %s", name, value, rest);
      if (count != 2) $fatal(1, "nutrec_loop: %s line %0d is garbled: %s", path, number, line);
      names.push_back(name);
      values.push_back(value);
    end
    $fclose(file);

    vdd = field("vdd_v", 1.0, 0);
    vpreset = field("vpreset_v", 1.0, 0);
    x_16m = vdd - field("vctrl_16m_v", 1.0, 0);
    t0_16m = field("t0_16m_ns_per_v", 1e-9, 0);
    td_16m = field("td_16m_ns", 1e-9, 1);
    x_8m = vdd - field("vctrl_8m_v", 1.0, 0);
    t0_8m = field("t0_8m_ns_per_v", 1e-9, 0);
    td_8m = field("td_8m_ns", 1e-9, 1);
    icp_up_16m = field("icp_up_16m_ua", 1e-6, 0);
    icp_dn_16m = field("icp_dn_16m_ua", 1e-6, 0);
    icp_up_8m = field("icp_up_8m_ua", 1e-6, 0);
    icp_dn_8m = field("icp_dn_8m_ua", 1e-6, 0);
    r = field("r_kohm", 1e3, 0);
    c1 = field("c1_pf", 1e-12, 0);
    c2 = field("c2_pf", 1e-12, 0);
    pfd_reset = field("pfd_reset_ns", 1e-9, 0);
    if (x_8m <= x_16m) $fatal(1, "nutrec_loop: VCTRL at 8 MHz must lie below VCTRL at 16 MHz");

    vctrl = vpreset;
    vfilt = vpreset;
    t_state = 0.0;
    pump_currents();
    ready = 1'b1;
  end

  // filter

  function automatic real now();
    return $realtime * PS;
  endfunction

  // between the two points on a line through them, held beyond them
  function automatic real between(input real at_16m, input real at_8m, input real x);
    real s;
    s = (x - x_16m) / (x_8m - x_16m);
    s = s < 0.0 ? 0.0 : (s > 1.0 ? 1.0 : s);
    return at_16m + s * (at_8m - at_16m);
  endfunction

  task automatic pump_currents();
    icp_up = between(icp_up_16m, icp_up_8m, vdd - vctrl);
    icp_dn = between(icp_dn_16m, icp_dn_8m, vdd - vctrl);
  endtask

  function automatic real pump_current();
    return (up ? icp_up : 0.0) - (dn ? icp_dn : 0.0);
  endfunction

  // The pump current is constant between events, so the charge grows linearly and the voltage
  // across R relaxes towards i tau_p / C2 with tau_p = R C1 C2 / (C1 + C2).
  function automatic real across_at(input real t);
    real tau_p, settled;
    tau_p = r * c1 * c2 / (c1 + c2);
    settled = pump_current() * tau_p / c2;
    return settled + (vctrl - vfilt - settled) * $exp(-(t - t_state) / tau_p);
  endfunction

  function automatic real vctrl_at(input real t);
    real charge;
    charge = c2 * (vctrl - vdd) + c1 * (vfilt - vdd) + pump_current() * (t - t_state);
    return vdd + (charge + c1 * across_at(t)) / (c1 + c2);
  endfunction

  // call before the pump current changes
  task automatic advance();
    real across;
    if (!en) begin
      vctrl = vpreset;
      vfilt = vpreset;
    end else if (now() > t_state) begin
      across = across_at(now());
      vctrl = vctrl_at(now());
      vfilt = vctrl - across;
    end
    t_state = now();
    pump_currents();
  endtask

  // VCO

  // Period against x = VDD - VCTRL: a cubic through the 16 and 8 MHz points with the measured
  // slopes there, and straight beyond them, so the gain at either locked point is its own T0.
  function automatic real period(input real x);
    real p16, p8, span, s, h00, h10, h01, h11;
    p16 = t0_16m * x_16m + 2.0 * td_16m;
    p8 = t0_8m * x_8m + 2.0 * td_8m;
    if (x <= x_16m) return p16 + t0_16m * (x - x_16m);
    if (x >= x_8m) return p8 + t0_8m * (x - x_8m);
    span = x_8m - x_16m;
    s = (x - x_16m) / span;
    h00 = 2.0 * s ** 3 - 3.0 * s ** 2 + 1.0;
    h10 = s ** 3 - 2.0 * s ** 2 + s;
    h01 = -2.0 * s ** 3 + 3.0 * s ** 2;
    h11 = s ** 3 - s ** 2;
    return h00 * p16 + h10 * span * t0_16m + h01 * p8 + h11 * span * t0_8m;
  endfunction

  function automatic real delay(input real x);
    return between(td_16m, td_8m, x);
  endfunction

  // ramp time still needed at t to reach VCTRL, negative past the crossing
  function automatic real ramp_left(input real t);
    real x;
    x = vdd - vctrl_at(t);
    return period(x) / 2.0 - delay(x) - (t - t_ramp);
  endfunction

  // First time from start on at which the ramp has reached VCTRL, with the present pump current.
  // The ramp is far steeper than VCTRL can move, so the crossing is bracketed by doubling and then
  // found by regula falsi with the Illinois halving, to within a femtosecond.
  function automatic real crossing(input real start);
    real low, high, step, left_low, left_high, guess, left;
    int side;
    low = start;
    left_low = ramp_left(low);
    if (left_low <= 0.0) return low;
    step = left_low > 1e-9 ? left_low : 1e-9;
    high = low + step;
    left_high = ramp_left(high);
    for (int i = 0; left_high > 0.0; i++) begin
      if (i > 40) $fatal(1, "nutrec_loop: the ramp never reaches VCTRL");
      low = high;
      left_low = left_high;
      step = 2.0 * step;
      high = low + step;
      left_high = ramp_left(high);
    end
    side = 0;
    for (int i = 0; i < 200; i++) begin
      guess = (low * left_high - high * left_low) / (left_high - left_low);
      left = ramp_left(guess);
      if (left < 1e-15 && left > -1e-15) return guess;
      if (left > 0.0) begin
        low = guess;
        left_low = left;
        if (side < 0) left_high = left_high / 2.0;
        side = -1;
      end else begin
        high = guess;
        left_high = left;
        if (side > 0) left_low = left_low / 2.0;
        side = 1;
      end
      if (high - low < 1e-15) return high;
    end
    $fatal(1, "nutrec_loop: no crossing found between %g and %g s", low, high);
    return high;
  endfunction

  // EN low holds both capacitors at VDD and the latch with CK low, and ramp B runs first
  initial begin
    rclk = 1'b0;
    wait (ready);
    forever begin
      rclk = 1'b0;
      wait (en);
      t_ramp = now();
      forever begin
        // Yield once so that a pump change made at this instant by the PFD is seen before the
        // crossing is solved, then wait for the crossing or the next change.
        #0;
        pump = {up, dn};
        t_cross = crossing(now() > t_ramp ? now() : t_ramp);
        fork
          #((t_cross - now()) / PS);
          @(up or dn or negedge en);
        join_any
        disable fork;
        if (!en) break;
        if (now() < t_cross - 0.5 * PS || pump != {up, dn}) continue;

        t_edge = t_cross + delay(vdd - vctrl_at(t_cross));
        fork
          #((t_edge - now()) / PS);
          @(negedge en);
        join_any
        disable fork;
        if (!en) break;
        advance();
        rclk = !rclk;
        t_ramp = t_edge;
      end
    end
  end

  // PFD on rising edges, with its reset delay
  initial begin
    up = 1'b0;
    dn = 1'b0;
  end

  always @(posedge din)
    if (en && ready && !(up && dn)) begin
      advance();
      up = 1'b1;
    end

  always @(posedge rclk)
    if (en && ready && !(up && dn)) begin
      advance();
      dn = 1'b1;
    end

  always @(posedge (up && dn)) begin
    #(pfd_reset / PS);
    advance();
    up = 1'b0;
    dn = 1'b0;
  end

  always @(en) begin
    advance();
    if (!en) begin
      up = 1'b0;
      dn = 1'b0;
    end
  end

  // sampler and lock detector
  initial rdata = 1'b0;

  always @(negedge rclk) rdata <= din;

  nutrec_lockdet lockdet (
      .clk (rclk),
      .en  (en),
      .up  (up),
      .dn  (dn),
      .lock(lock)
  );

endmodule
