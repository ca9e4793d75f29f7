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
  real vdd, vpreset, enr_delay;
  real x_16m, t0_16m, td_16m;
  real x_8m, t0_8m, td_8m;
  real r, c1, c2;
  real pfd_reset;

  // pump table in rising VCTRL, the clamps' levels and the leakage
  real table_v[$], table_up[$], table_dn[$];
  real ceiling, floor_level;
  real shunt, idle_16m;

  // filter state at t_state: VCTRL, the R-C1 junction and the clamp that holds VCTRL
  real vctrl, vfilt, t_state;
  int clamp;

  // pump and leakage currents at the VCTRL of the last event (v_event), and their slopes against VCTRL
  real v_event, icp_up, icp_dn, leak;
  real slope_up, slope_dn;

  // Pieces of the interval since t_state, each starting where a clamp takes or lets go of VCTRL.
  // Only the last piece can still end, and it is split when a later time is asked for.
  localparam int PIECES = 8;
  localparam int FREE = 0, FLOOR = -1, CEILING = 1;
  real piece_t[PIECES], piece_v[PIECES], piece_f[PIECES];
  int piece_clamp[PIECES];
  int pieces;

  // present ramp: its start, and the crossing and clock edge it leads to
  real t_ramp, t_cross, t_edge;
  logic [1:0] pump;

  logic ready = 1'b0;

  // parameter file

  string names[$];
  real values[$];

  function automatic bit found(input string name);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == name) return 1'b1;
    return 1'b0;
  endfunction

  function automatic real signed_field(input string name, input real scale);
    for (int i = 0; i < names.size(); i++)
      if (names[i] == name) return values[i] * scale;
    $fatal(1, "nutrec_loop: %s is missing from the parameter file", name);
    return 0.0;
  endfunction

  function automatic real field(input string name, input real scale, input bit zero_allowed);
    real value;
    value = signed_field(name, scale);
    if (value < 0.0 || (value == 0.0 && !zero_allowed))
      $fatal(1, "nutrec_loop: %s = %g is out of range", name, value / scale);
    return value;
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
    r = field("r_kohm", 1e3, 0);
    c1 = field("c1_pf", 1e-12, 0);
    c2 = field("c2_pf", 1e-12, 0);
    pfd_reset = field("pfd_reset_ns", 1e-9, 0);
    enr_delay = found("enr_delay_ns") ? field("enr_delay_ns", 1e-9, 1) : 0.0;
    if (x_8m <= x_16m) $fatal(1, "nutrec_loop: VCTRL at 8 MHz must lie below VCTRL at 16 MHz");

    for (int k = 1; found($sformatf("pump_%0d_vctrl_v", k)); k++) begin
      table_v.push_back(field($sformatf("pump_%0d_vctrl_v", k), 1.0, 0));
      table_up.push_back(signed_field($sformatf("pump_%0d_up_ua", k), 1e-6));
      table_dn.push_back(signed_field($sformatf("pump_%0d_dn_ua", k), 1e-6));
      if (k > 1 && table_v[k-1] <= table_v[k-2])
        $fatal(1, "nutrec_loop: the pump table's VCTRL must rise (row %0d)", k);
    end
    if (table_v.size() < 2) $fatal(1, "nutrec_loop: the pump table needs two or more rows (pump_K_vctrl_v)");
    ceiling = field("ceiling_v", 1.0, 0);
    floor_level = field("floor_v", 1.0, 0);
    if (!(floor_level < ceiling && ceiling <= vdd))
      $fatal(1, "nutrec_loop: the clamps must lie in floor_v < ceiling_v <= vdd_v");
    shunt = signed_field("shunt_ns", 1e-9);
    idle_16m = signed_field("idle_16m_na", 1e-9);

    vctrl = vpreset;
    vfilt = vpreset;
    clamp = FREE;
    t_state = 0.0;
    restart();
    ready = 1'b1;
  end

  // pump and leakage

  // table row k-1 to k holds v; the first or last pair beyond the table
  function automatic int row(input real v);
    int k;
    for (k = 1; k < table_v.size() - 1 && table_v[k] < v; k++);
    return k;
  endfunction

  // Each current is taken at the last event's VCTRL with the slope of its table row there, and
  // held beyond the table's ends. Between events it is then affine in VCTRL, which the filter
  // solves exactly, so a long pulse still follows the law.
  task automatic pump_currents();
    int k;
    v_event = vctrl;
    k = row(vctrl);
    if (vctrl <= table_v[0] || vctrl >= table_v[$]) begin
      icp_up = vctrl <= table_v[0] ? table_up[0] : table_up[$];
      icp_dn = vctrl <= table_v[0] ? table_dn[0] : table_dn[$];
      slope_up = 0.0;
      slope_dn = 0.0;
    end else begin
      slope_up = (table_up[k] - table_up[k-1]) / (table_v[k] - table_v[k-1]);
      slope_dn = (table_dn[k] - table_dn[k-1]) / (table_v[k] - table_v[k-1]);
      icp_up = table_up[k-1] + slope_up * (vctrl - table_v[k-1]);
      icp_dn = table_dn[k-1] + slope_dn * (vctrl - table_v[k-1]);
    end
    leak = idle_16m - shunt * (vctrl - (vdd - x_16m));
  endtask

  // into VCTRL
  function automatic real current_at(input real v);
    return (up ? icp_up + slope_up * (v - v_event) : 0.0) - (dn ? icp_dn + slope_dn * (v - v_event) : 0.0)
           + leak - shunt * (v - v_event);
  endfunction

  function automatic real conductance();
    return (up ? slope_up : 0.0) - (dn ? slope_dn : 0.0) - shunt;
  endfunction

  // filter

  function automatic real now();
    return $realtime * PS;
  endfunction

  function automatic real between(input real at_16m, input real at_8m, input real x);
    real s;
    s = (x - x_16m) / (x_8m - x_16m);
    s = s < 0.0 ? 0.0 : (s > 1.0 ? 1.0 : s);
    return at_16m + s * (at_8m - at_16m);
  endfunction

  // Free: d/dt [VCTRL, VFILT] = A [VCTRL, VFILT] + [i(0) / C2, 0] with
  //   A = [(g - 1/R) / C2, 1 / (R C2); 1 / (R C1), -1 / (R C1)],
  // g the current's slope against VCTRL. A has two real rates, a fast one near -1/tau_p and a
  // slow one near g / (C1 + C2), which is zero for a fixed current. Each is taken with its
  // projector (A - mu I) / (lambda - mu), mu being the other rate.
  function automatic real a_vv();
    return (conductance() - 1.0 / r) / c2;
  endfunction

  function automatic real fast_rate();
    real trace, det;
    trace = a_vv() - 1.0 / (r * c1);
    det = -conductance() / (r * c1 * c2);
    return trace < 0.0 ? (trace - $sqrt(trace * trace - 4.0 * det)) / 2.0
                       : (trace + $sqrt(trace * trace - 4.0 * det)) / 2.0;
  endfunction

  // from the product of the rates, so that a small rate keeps its precision
  function automatic real slow_rate();
    return -conductance() / (r * c1 * c2) / fast_rate();
  endfunction

  // (exp(rate t) - 1) / rate, which is t for a rate of zero
  function automatic real ramp(input real rate, input real t);
    if (rate * t < 1e-6 && rate * t > -1e-6) return t * (1.0 + rate * t / 2.0);
    return ($exp(rate * t) - 1.0) / rate;
  endfunction

  // component `junction' of the state's part along one rate: its weight at the piece's start and
  // the weight of the drive
  function automatic real start_part(input int k, input bit fast, input bit junction);
    real rate, other;
    rate = fast ? fast_rate() : slow_rate();
    other = fast ? slow_rate() : fast_rate();
    if (junction) return (piece_v[k] / (r * c1) + (-1.0 / (r * c1) - other) * piece_f[k]) / (rate - other);
    return ((a_vv() - other) * piece_v[k] + piece_f[k] / (r * c2)) / (rate - other);
  endfunction

  function automatic real drive_part(input bit fast, input bit junction);
    real rate, other, drive;
    rate = fast ? fast_rate() : slow_rate();
    other = fast ? slow_rate() : fast_rate();
    drive = current_at(0.0) / c2;
    if (junction) return drive / (r * c1) / (rate - other);
    return (a_vv() - other) * drive / (rate - other);
  endfunction

  function automatic real free_state(input int k, input real t, input bit junction);
    real dt;
    dt = t - piece_t[k];
    return start_part(k, 1'b1, junction) * $exp(fast_rate() * dt) + drive_part(1'b1, junction) * ramp(fast_rate(), dt)
         + start_part(k, 1'b0, junction) * $exp(slow_rate() * dt) + drive_part(1'b0, junction) * ramp(slow_rate(), dt);
  endfunction

  function automatic real free_vctrl(input int k, input real t);
    return free_state(k, t, 1'b0);
  endfunction

  // C2 dVCTRL/dt
  function automatic real free_slope(input int k, input real t);
    real v;
    v = free_vctrl(k, t);
    return current_at(v) - (v - free_state(k, t, 1'b1)) / r;
  endfunction

  // dVCTRL/dt is the sum of two exponentials, so it changes sign at most once: the time after the
  // piece's start at which it does, or a negative time
  function automatic real turning(input int k);
    real fast, slow, weight_fast, weight_slow, ratio;
    fast = fast_rate();
    slow = slow_rate();
    weight_fast = start_part(k, 1'b1, 1'b0) * fast + drive_part(1'b1, 1'b0);
    weight_slow = start_part(k, 1'b0, 1'b0) * slow + drive_part(1'b0, 1'b0);
    if (weight_fast == 0.0) return -1.0;
    ratio = -weight_slow / weight_fast;
    if (ratio <= 0.0) return -1.0;
    return $ln(ratio) / (fast - slow);
  endfunction

  // Held: VCTRL stays at the level and the R-C1 junction settles to it; the clamp takes
  // whatever the pump and R bring to VCTRL.
  function automatic real level(input int side);
    return side == FLOOR ? floor_level : ceiling;
  endfunction

  function automatic real held_junction(input int k, input real t);
    return level(piece_clamp[k]) + (piece_f[k] - level(piece_clamp[k])) * $exp(-(t - piece_t[k]) / (r * c1));
  endfunction

  function automatic real vctrl_in(input int k, input real t);
    return piece_clamp[k] == FREE ? free_vctrl(k, t) : level(piece_clamp[k]);
  endfunction

  function automatic real junction_in(input int k, input real t);
    return piece_clamp[k] == FREE ? free_state(k, t, 1'b1) : held_junction(k, t);
  endfunction

  // first time in [start, stop] at which a free VCTRL, monotonic there, reaches a clamp's level
  function automatic real reaches(input int k, input real start, input real stop, input int side);
    real low, high, middle;
    low = start;
    high = stop;
    for (int i = 0; i < 200 && high - low > 1e-16; i++) begin
      middle = (low + high) / 2.0;
      if (side * (free_vctrl(k, middle) - level(side)) >= 0.0) high = middle;
      else low = middle;
    end
    return high;
  endfunction

  // Whether the last piece ends by stop; if so, when (end_t) and the clamp of the next piece (end_clamp).
  real end_t;
  int end_clamp;

  // a free VCTRL that starts at or beyond a level, heading out, is taken at once
  function automatic bit taken(input int k, input int side);
    return side * (piece_v[k] - level(side)) >= 0.0 && side * free_slope(k, piece_t[k]) > 0.0;
  endfunction

  // a free VCTRL, monotonic from start to stop, that passes a level
  function automatic bit passes(input int k, input real start, input real stop, input int side);
    return side * (free_vctrl(k, start) - level(side)) < 0.0 && side * (free_vctrl(k, stop) - level(side)) >= 0.0;
  endfunction

  function automatic bit span_end(input int k, input real start, input real stop);
    if (passes(k, start, stop, FLOOR)) begin
      end_clamp = FLOOR;
      end_t = reaches(k, start, stop, FLOOR);
      return 1'b1;
    end
    if (passes(k, start, stop, CEILING)) begin
      end_clamp = CEILING;
      end_t = reaches(k, start, stop, CEILING);
      return 1'b1;
    end
    return 1'b0;
  endfunction

  function automatic bit piece_end(input int k, input real stop);
    real start, turn, pull, ratio, held;
    start = piece_t[k];
    if (piece_clamp[k] != FREE) begin
      // a clamp lets go once the current it takes would change sign
      end_clamp = FREE;
      held = current_at(level(piece_clamp[k]));
      pull = piece_f[k] - level(piece_clamp[k]);
      end_t = start;
      if (piece_clamp[k] * (held + pull / r) < 0.0) return 1'b1;
      if (piece_clamp[k] * held >= 0.0) return 1'b0;
      ratio = pull / (-held * r);
      end_t = start + r * c1 * $ln(ratio);
      return end_t <= stop;
    end

    end_t = start;
    end_clamp = FLOOR;
    if (taken(k, FLOOR)) return 1'b1;
    end_clamp = CEILING;
    if (taken(k, CEILING)) return 1'b1;
    if (stop <= start) return 1'b0;

    // a free VCTRL turns at most once in a piece, so it is split there into monotonic spans
    turn = turning(k);
    turn = turn > 0.0 ? start + turn : stop;
    if (turn < stop) begin
      if (span_end(k, start, turn)) return 1'b1;
      return span_end(k, turn, stop);
    end
    return span_end(k, start, stop);
  endfunction

  // the piece that holds t, split at every clamp change up to t
  function automatic int piece_at(input real t);
    int k;
    k = pieces - 1;
    while (piece_t[k] > t && k > 0) k--;
    if (k < pieces - 1) return k;
    while (piece_end(k, t)) begin
      if (pieces == PIECES) $fatal(1, "nutrec_loop: VCTRL changes clamp more than %0d times between events", PIECES);
      piece_t[pieces] = end_t;
      piece_v[pieces] = end_clamp == FREE ? level(piece_clamp[k]) : level(end_clamp);
      piece_f[pieces] = junction_in(k, end_t);
      piece_clamp[pieces] = end_clamp;
      k = pieces;
      pieces++;
    end
    return k;
  endfunction

  function automatic real vctrl_at(input real t);
    int k;
    k = piece_at(t);
    return vctrl_in(k, t);
  endfunction

  task automatic restart();
    pump_currents();
    piece_t[0] = t_state;
    piece_v[0] = vctrl;
    piece_f[0] = vfilt;
    piece_clamp[0] = clamp;
    pieces = 1;
  endtask

  // The preset holds both nodes from an event with EN low to the next event, so the interval that
  // ends as EN rises is still held.
  bit presetting = 1'b1;

  // call before the pump current changes
  task automatic advance();
    int k;
    if (presetting || !en) begin
      vctrl = vpreset;
      vfilt = vpreset;
      clamp = FREE;
    end else if (now() > t_state) begin
      k = piece_at(now());
      vctrl = vctrl_in(k, now());
      vfilt = junction_in(k, now());
      clamp = piece_clamp[k];
    end
    presetting = !en;
    t_state = now();
    restart();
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

  // run enable
  // The bias raises ENR enr_delay after EN, once VBN has recovered from standby, and the VCO,
  // the PFD and the lock detector start on it. A shorter EN pulse never raises it.
  logic run = 1'b0;

  always @(posedge en) begin : wake
    #(enr_delay / PS);
    run = en;
  end

  always @(negedge en) begin
    disable wake;
    run = 1'b0;
  end

  // ENR low holds both capacitors at VDD and the latch with CK low, and ramp B runs first
  initial begin
    rclk = 1'b0;
    wait (ready);
    forever begin
      rclk = 1'b0;
      wait (run);
      t_ramp = now();
      forever begin
        // Yield once so that a pump change made at this instant by the PFD is seen before the
        // crossing is solved, then wait for the crossing or the next change.
        #0;
        pump = {up, dn};
        t_cross = crossing(now() > t_ramp ? now() : t_ramp);
        fork
          #((t_cross - now()) / PS);
          @(up or dn or negedge run);
        join_any
        disable fork;
        if (!run) break;
        if (now() < t_cross - 0.5 * PS || pump != {up, dn}) continue;

        t_edge = t_cross + delay(vdd - vctrl_at(t_cross));
        fork
          #((t_edge - now()) / PS);
          @(negedge run);
        join_any
        disable fork;
        if (!run) break;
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
    if (run && ready && !(up && dn)) begin
      advance();
      up = 1'b1;
    end

  always @(posedge rclk)
    if (run && ready && !(up && dn)) begin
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
      .en  (run),
      .up  (up),
      .dn  (dn),
      .lock(lock)
  );

endmodule
