// Reference model of mv_ctrl at its ports, its timing given as windows in stage delays of its own ring.
`timescale 1ns / 1ps

module mv_ctrl_reference #(
  parameter int RING_STAGES = 13,
  parameter int EDGES = 16384,          // per traced signal
  parameter int TAP_EDGES = 2000000      // runaway guard on the counting tap
) (
  input logic below,
  input logic rst_n,
  input logic fire_a,
  input logic fire_b,
  input logic ring_tap,                  // ring[3], the counter's clock
  input logic run
);

  // WINDOWS IN STAGE DELAYS
  // GATES bounds a path of a handful of gates: the fire after its cause, a runt that must still fire,
  // and the end of a pulse after rst_n falls. T_r is timed from fire to fire with below held.
  localparam real GATES = 8.0;
  localparam real PULSE_MIN = 42.0;
  localparam real PULSE_MAX = 42.0 + GATES;
  localparam real REARM_MIN = 120.0;
  localparam real REARM_MAX = 120.0 + 2.0 * GATES;

  // TRACES
  realtime below_time [0:EDGES-1];
  logic    below_value [0:EDGES-1];
  int      below_edges = 0;
  realtime reset_time [0:EDGES-1];
  logic    reset_value [0:EDGES-1];
  int      reset_edges = 0;
  realtime fire_start [0:EDGES-1];
  realtime fire_end [0:EDGES-1];
  logic    fire_network [0:EDGES-1];     // 1 for A
  logic    fire_held [0:EDGES-1];        // below held high since the fire before
  int      fires = 0;
  int      open_a = -1;
  int      open_b = -1;
  logic    overflow = 1'b0;
  logic    watch_unknown = 1'b0;         // from the first reset release on

  int      misses = 0;
  int      tap_edges = 0;
  realtime lap_time [0:EDGES-1];
  realtime lap_sorted [0:EDGES-1];
  int      laps = 0;
  realtime last_tap = 0;
  logic    lap_open = 1'b0;

  // FIGURES
  real pulse_rest_min = 1e9, pulse_rest_max = 0;
  real pulse_held_min = 1e9, pulse_held_max = 0;
  real rearm_rest_min = 1e9, rearm_rest_max = 0;
  real rearm_held_min = 1e9, rearm_held_max = 0;
  real latency_max = 0;
  real release_fire_max = 0;
  real reset_cut_max = 0;
  int  release_fires = 0;
  int  reset_cuts = 0;
  int  held_fires = 0;
  int  clean_fires = 0;

  task automatic count_miss();
    misses++;
  endtask

  // RECORDING
  always @(below) begin
    if (below_edges == EDGES) overflow = 1'b1;
    else begin
      below_time[below_edges] = $realtime;
      below_value[below_edges] = below;
      below_edges++;
    end
  end

  always @(rst_n) begin
    if (reset_edges == EDGES) overflow = 1'b1;
    else begin
      reset_time[reset_edges] = $realtime;
      reset_value[reset_edges] = rst_n;
      reset_edges++;
    end
  end

  always @(posedge rst_n) begin
    if (!watch_unknown && rst_n === 1'b1) begin
      watch_unknown = 1'b1;
      // Icarus reads $isunknown of a concatenation as 1, so the XOR reduction tests for x and z.
      if ((^{fire_a, fire_b}) === 1'bx) begin
        $display("MISS %0.3f ns: fire_a = %b, fire_b = %b at the first reset release", $realtime, fire_a, fire_b);
        misses++;
      end
    end
  end

  always @(fire_a) fire_edge(1'b1, fire_a);
  always @(fire_b) fire_edge(1'b0, fire_b);

  task automatic fire_edge(input logic network, input logic value);
    if (value === 1'b1) begin
      if (fires == EDGES) overflow = 1'b1;
      else begin
        fire_start[fires] = $realtime;
        fire_end[fires] = -1;
        fire_network[fires] = network;
        if (network) open_a = fires;
        else open_b = fires;
        fires++;
      end
      if (fire_a === 1'b1 && fire_b === 1'b1) begin
        $display("MISS %0.3f ns: both networks fire at once", $realtime);
        misses++;
      end
    end else begin
      if (network && open_a >= 0) fire_end[open_a] = $realtime;
      if (!network && open_b >= 0) fire_end[open_b] = $realtime;
      if (network) open_a = -1;
      else open_b = -1;
      if (value !== 1'b0 && watch_unknown) begin
        $display("MISS %0.3f ns: fire_%s goes to %b", $realtime, network ? "a" : "b", value);
        misses++;
      end
    end
  endtask

  // RING
  // Only laps with run high throughout count, so the first edge from rest and a re-arm are left out.
  always @(posedge ring_tap) begin
    tap_edges++;
    if (tap_edges > TAP_EDGES) begin
      $display("MISS %0.3f ns: the ring passed %0d counting edges", $realtime, TAP_EDGES);
      misses++;
      report();
    end
    if (lap_open) begin
      if (laps < EDGES) lap_time[laps] = $realtime - last_tap;
      else overflow = 1'b1;
      laps++;
    end
    last_tap = $realtime;
    lap_open = run === 1'b1;
  end

  always @(negedge run) lap_open = 1'b0;

  // The median lap, because a disturbed ring runs a few laps at a fraction of its period.
  function automatic real stage_delay();
    int i, size;
    realtime swap;
    if (laps == 0 || laps > EDGES) return 0.0;
    for (i = 0; i < laps; i++) lap_sorted[i] = lap_time[i];

    // heapsort
    for (i = laps / 2 - 1; i >= 0; i--) sift(i, laps);
    for (size = laps - 1; size > 0; size--) begin
      swap = lap_sorted[0];
      lap_sorted[0] = lap_sorted[size];
      lap_sorted[size] = swap;
      sift(0, size);
    end
    return lap_sorted[laps / 2] / (2.0 * RING_STAGES);
  endfunction

  function automatic void sift(input int root, input int size);
    int child;
    realtime swap;
    while (2 * root + 1 < size) begin
      child = 2 * root + 1;
      if (child + 1 < size && lap_sorted[child + 1] > lap_sorted[child]) child++;
      if (lap_sorted[root] >= lap_sorted[child]) return;
      swap = lap_sorted[root];
      lap_sorted[root] = lap_sorted[child];
      lap_sorted[child] = swap;
      root = child;
    end
  endfunction

  // LOOK-UPS
  function automatic int below_index(input realtime t);   // last edge at or before t
    int low, high, middle;
    low = -1;
    high = below_edges - 1;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (below_time[middle] <= t) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  function automatic int reset_index(input realtime t);
    int low, high, middle;
    low = -1;
    high = reset_edges - 1;
    while (low < high) begin
      middle = (low + high + 1) / 2;
      if (reset_time[middle] <= t) low = middle;
      else high = middle - 1;
    end
    return low;
  endfunction

  function automatic logic below_at(input realtime t);
    int i;
    i = below_index(t);
    return i < 0 ? 1'bx : below_value[i];
  endfunction

  function automatic logic reset_released_at(input realtime t);
    int i;
    i = reset_index(t);
    return i >= 0 && reset_value[i] === 1'b1;
  endfunction

  function automatic realtime next_below_rise(input realtime t);   // strictly after t, or -1
    int i;
    for (i = below_index(t) + 1; i < below_edges; i++)
      if (below_value[i] === 1'b1) return below_time[i];
    return -1;
  endfunction

  function automatic logic below_high_within(input realtime from, input realtime to);
    realtime rise;
    if (below_at(from) === 1'b1) return 1'b1;
    rise = next_below_rise(from);
    return rise >= 0 && rise <= to;
  endfunction

  function automatic logic below_high_throughout(input realtime from, input realtime to);
    int i;
    i = below_index(from);
    if (i < 0 || below_value[i] !== 1'b1) return 1'b0;
    return i + 1 >= below_edges || below_time[i + 1] > to;
  endfunction

  function automatic realtime last_below_rise(input realtime t);   // at or before t, or -1
    int i;
    for (i = below_index(t); i >= 0; i--)
      if (below_value[i] === 1'b1) return below_time[i];
    return -1;
  endfunction

  function automatic realtime last_release(input realtime t);   // at or before t, or -1
    int i;
    for (i = reset_index(t); i >= 0; i--)
      if (reset_value[i] === 1'b1) return reset_time[i];
    return -1;
  endfunction

  function automatic realtime next_reset(input realtime t);   // rst_n leaving 1 strictly after t, or -1
    int i;
    for (i = reset_index(t) + 1; i < reset_edges; i++)
      if (reset_value[i] !== 1'b1) return reset_time[i];
    return -1;
  endfunction

  function automatic realtime next_fire(input realtime t);   // strictly after t, or -1
    int i;
    for (i = 0; i < fires; i++)
      if (fire_start[i] > t) return fire_start[i];
    return -1;
  endfunction

  // JUDGEMENT
  // The figures cover the transfers that met every check, so that a miss shows only in its own line.
  task automatic judge_fires(input real d);
    int i, previous, earlier;
    realtime t, released, armed, cut, width, interval, rise;
    logic after_reset, expected, held;
    previous = -1;
    for (i = 0; i < fires; i++) begin
      t = fire_start[i];
      released = last_release(t);
      earlier = misses;

      if (!reset_released_at(t)) begin
        $display("MISS %0.3f ns: network %s fires while rst_n is low", t, fire_network[i] ? "A" : "B");
        misses++;
      end

      // turn and cause
      after_reset = previous < 0 || released > fire_start[previous];
      held = !after_reset && below_high_throughout(fire_start[previous], t);
      fire_held[i] = held;
      if (after_reset) begin
        armed = released;
        expected = 1'b1;
      end else begin
        armed = fire_start[previous] + (REARM_MIN - GATES) * d;
        expected = !fire_network[previous];
        interval = t - fire_start[previous];
        if (interval < REARM_MIN * d) begin
          $display("MISS %0.3f ns: fires %0.1f stages after the fire before, under T_r", t, interval / d);
          misses++;
        end
      end
      if (fire_network[i] !== expected) begin
        $display("MISS %0.3f ns: network %s fires out of turn", t, fire_network[i] ? "A" : "B");
        misses++;
      end
      if (!below_high_within(t - GATES * d > armed ? t - GATES * d : armed, t)) begin
        $display("MISS %0.3f ns: network %s fires with no crossing of below to answer", t, fire_network[i] ? "A" : "B");
        misses++;
      end

      // pulse
      cut = next_reset(t);
      width = -1;
      if (fire_end[i] < 0) begin
        $display("MISS %0.3f ns: the fire pulse never ends", t);
        misses++;
      end else if (cut >= 0 && cut <= fire_end[i]) begin
        if (fire_end[i] - cut > GATES * d) begin
          $display("MISS %0.3f ns: the fire pulse outlives the reset by %0.1f stages", t, (fire_end[i] - cut) / d);
          misses++;
        end
      end else begin
        width = (fire_end[i] - t) / d;
        if (width < PULSE_MIN || width > PULSE_MAX) begin
          $display("MISS %0.3f ns: fire pulse of %0.1f stages, not %0.0f to %0.0f", t, width, PULSE_MIN, PULSE_MAX);
          misses++;
        end
      end

      // figures
      if (misses == earlier) begin
        clean_fires++;
        if (width >= 0 && held) begin
          if (width < pulse_held_min) pulse_held_min = width;
          if (width > pulse_held_max) pulse_held_max = width;
        end else if (width >= 0) begin
          if (width < pulse_rest_min) pulse_rest_min = width;
          if (width > pulse_rest_max) pulse_rest_max = width;
        end
        if (width < 0) begin
          reset_cuts++;
          if ((fire_end[i] - cut) / d > reset_cut_max) reset_cut_max = (fire_end[i] - cut) / d;
        end
        if (held) begin
          held_fires++;
          interval = (t - fire_start[previous]) / d;
          if (fire_held[previous]) begin
            if (interval < rearm_held_min) rearm_held_min = interval;
            if (interval > rearm_held_max) rearm_held_max = interval;
          end else begin
            if (interval < rearm_rest_min) rearm_rest_min = interval;
            if (interval > rearm_rest_max) rearm_rest_max = interval;
          end
        end else if (after_reset && below_at(released) === 1'b1) begin
          release_fires++;
          if ((t - released) / d > release_fire_max) release_fire_max = (t - released) / d;
        end else begin
          rise = last_below_rise(t);
          armed = after_reset ? released : fire_start[previous] + REARM_MAX * d;
          if (rise >= armed && (t - rise) / d > latency_max) latency_max = (t - rise) / d;
        end
      end
      previous = i;
    end
  endtask

  // Every stretch of below high for GATES stages while the controller is surely armed must fire.
  task automatic require(input realtime origin, input realtime armed, input real d, input realtime last);
    realtime fire, reset, limit, from;
    fire = next_fire(origin);
    if (fire >= 0 && fire <= armed) return;
    reset = next_reset(origin);
    limit = last - GATES * d;
    if (fire >= 0 && fire < limit) limit = fire;
    if (reset >= 0 && reset < limit) limit = reset;
    from = below_at(armed) === 1'b1 ? armed : next_below_rise(armed);
    while (from >= 0 && from < limit) begin
      if (next_reset(from) >= 0 && next_reset(from) <= from + GATES * d) return;
      if (below_high_throughout(from, from + GATES * d)) begin
        if (fire < 0 || fire > from + GATES * d) begin
          $display("MISS %0.3f ns: below is high from here for over %0.0f stages and nothing fires", from, GATES);
          misses++;
        end
        return;
      end
      from = next_below_rise(from);
    end
  endtask

  task automatic judge_required(input real d, input realtime last);
    int i;
    for (i = 0; i < reset_edges; i++)
      if (reset_value[i] === 1'b1) require(reset_time[i], reset_time[i], d, last);
    for (i = 0; i < fires; i++)
      if (reset_released_at(fire_start[i])) require(fire_start[i], fire_start[i] + (REARM_MAX - GATES) * d, d, last);
  endtask

  // REPORT
  task automatic span(input string what, input real least, input real most);
    if (least > most) $display("%0s: none", what);
    else $display("%0s: %0.2f to %0.2f d", what, least, most);
  endtask

  task automatic report();
    real d;
    d = stage_delay();
    if (overflow) begin
      $display("MISS: more than %0d edges on a traced signal, the trace is cut", EDGES);
      misses++;
    end
    if (d == 0.0) begin
      $display("MISS: no lap of the ring to time, or more than %0d", EDGES);
      misses++;
    end else begin
      judge_fires(d);
      judge_required(d, $realtime);
    end
    $display("stage delay d from %0d laps of the ring: %0.4f ns", laps, d);
    $display("transfers: %0d, of which %0d met every check, %0d of these with below held since the one before",
             fires, clean_fires, held_fires);
    span("T_p from rest", pulse_rest_min, pulse_rest_max);
    span("T_p back to back", pulse_held_min, pulse_held_max);
    span("T_r, first interval with below held", rearm_rest_min, rearm_rest_max);
    span("T_r, later intervals with below held", rearm_held_min, rearm_held_max);
    $display("fire after a crossing of below while armed: at most %0.2f d", latency_max);
    $display("fire after a reset released with below high: at most %0.2f d (%0d releases)", release_fire_max, release_fires);
    $display("fire pulse left after rst_n falls: at most %0.2f d (%0d pulses cut)", reset_cut_max, reset_cuts);
    $display("failures = %0d", misses);
    $finish;
  endtask

endmodule
