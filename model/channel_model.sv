// Real-number model of one stimulator channel's analog part, driven by its sequencer outputs.
`timescale 1ns / 1ps

// EQUATIONS
// The model is written in the channel's own equations, with every block
// figure read from a parameter file that the block benches write at one
// corner. Currents are in A, voltages in V, times in s.
//
// SAR: the comparator is the sign of Ia - Inc - Ioff, each a CAL-path current
// at VMID, latched on the strobe.
// ACAL: Mc's gate g solves Imc(g) = Ia(Vcal) - Inc(Vcal), where Vcal(g) is
// CAL's voltage with S5 closed and the DAC currents are those into CAL at
// that voltage.
// Hold: when S5 opens, g takes the S5 step and then droops at the measured
// rate, both read at Mc's current by linear interpolation between the two
// measured points.
// ELEC: Ia_elec - Inc_elec - Imc(g), each phase starting and stopping at its
// measured delay after the clock edge.
// Window: a code whose ACAL point puts CAL outside the window counts as
// failed. Mc is then held off, so the code delivers the whole SAR residual
// Ia_elec - Inc_elec, at least the offset unit's 0.25 LSB and so far above
// any residual limit, and never reads as a pass. At code 0 both DACs are off,
// Mc has nothing to take and the window does not apply.
// Bench currents: a current injected into CAL adds to Ia - Inc - Ioff at the
// strobe and to Ia - Inc in ACAL. ELEC's voltage against VMID is the channel's
// current plus any current injected into ELEC, times the 5 kOhm load, whose
// 50 ns time constant is left out.

module channel_model (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [4:0] pbits,
    input  logic       p_elec,
    input  logic [4:0] nbits,
    input  logic       n_elec,
    input  logic       offset,
    input  logic       s5,
    input  logic       mc_release,
    input  logic       strobe,
    input  real        cal_inject,    // bench current into CAL
    input  real        elec_inject,   // bench current into ELEC, outside the channel
    output logic       cmp,           // the comparator with this channel's CAL on its input
    output real        i_elec,        // into the electrode, anodic positive
    output real        q_elec,        // delivered since time zero
    output real        v_elec         // ELEC against VMID across the load
);

  localparam int CODES      = 32;
  localparam int CAL_POINTS = 16;
  localparam int MC_POINTS  = 1024;
  localparam real TICK_NS   = 1000.0;
  localparam real LOAD_OHMS = 5000.0;

  // PARAMETERS
  real vdd, window_low, window_high;
  real pdac_elec [0:CODES-1];
  real ndac_elec [0:CODES-1];
  real ndac_elec_offset [0:CODES-1];
  real ndac_cal_offset [0:CODES-1];
  real pdac_cal_v [0:CODES-1][0:CAL_POINTS-1];
  real pdac_cal_i [0:CODES-1][0:CAL_POINTS-1];
  real ndac_cal_v [0:CODES-1][0:CAL_POINTS-1];
  real ndac_cal_i [0:CODES-1][0:CAL_POINTS-1];
  integer pdac_cal_n [0:CODES-1];
  integer ndac_cal_n [0:CODES-1];
  real mc_gate [0:MC_POINTS-1];
  real mc_cal [0:MC_POINTS-1];
  real mc_current [0:MC_POINTS-1];
  integer mc_n;
  real hold_current [0:1];
  real hold_step [0:1];
  real hold_droop [0:1];
  integer hold_n;
  real delay_anodic_start [0:CODES-1];
  real delay_anodic_stop [0:CODES-1];
  real delay_cathodic_start [0:CODES-1];
  real delay_cathodic_stop [0:CODES-1];

  // PARAMETER FILE
  // One entry a line, a name and its numbers. Blank lines and lines starting
  // with # are skipped. Any other line that does not parse, and any entry
  // left out, stops the run.
  task automatic load_params(input string path);
    integer fd, count, index, line_number;
    string line, key, extra;
    real a, b, c, d;
    bit seen_vdd, seen_window;
    bit seen_pe [0:CODES-1];
    bit seen_ne [0:CODES-1];
    bit seen_neo [0:CODES-1];
    bit seen_nco [0:CODES-1];
    bit seen_delay [0:CODES-1];
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "model: cannot open parameter file %s", path);
    seen_vdd = 0;
    seen_window = 0;
    mc_n = 0;
    hold_n = 0;
    for (int k = 0; k < CODES; k++) begin
      seen_pe[k] = 0;
      seen_ne[k] = 0;
      seen_neo[k] = 0;
      seen_nco[k] = 0;
      seen_delay[k] = 0;
      pdac_cal_n[k] = 0;
      ndac_cal_n[k] = 0;
    end
    line_number = 0;
    while ($fgets(line, fd)) begin
      line_number++;
      key = "";
      count = $sscanf(line, "%s", key);
      if (count < 1 || key.len() == 0 || key.substr(0, 0) == "#") continue;
      if (key == "vdd") begin
        count = $sscanf(line, "%s %g %s", key, a, extra);
        if (count != 2) bad_line(path, line_number, line);
        vdd = a;
        seen_vdd = 1;
      end else if (key == "window") begin
        count = $sscanf(line, "%s %g %g %s", key, a, b, extra);
        if (count != 3 || a >= b) bad_line(path, line_number, line);
        window_low = a;
        window_high = b;
        seen_window = 1;
      end else if (key == "pdac_elec" || key == "ndac_elec" || key == "ndac_elec_offset"
                 || key == "ndac_cal_offset") begin
        count = $sscanf(line, "%s %d %g %s", key, index, a, extra);
        if (count != 3 || index < 0 || index >= CODES) bad_line(path, line_number, line);
        if (key == "pdac_elec") begin
          pdac_elec[index] = a;
          seen_pe[index] = 1;
        end else if (key == "ndac_elec") begin
          ndac_elec[index] = a;
          seen_ne[index] = 1;
        end else if (key == "ndac_elec_offset") begin
          ndac_elec_offset[index] = a;
          seen_neo[index] = 1;
        end else begin
          ndac_cal_offset[index] = a;
          seen_nco[index] = 1;
        end
      end else if (key == "pdac_cal" || key == "ndac_cal") begin
        count = $sscanf(line, "%s %d %g %g %s", key, index, a, b, extra);
        if (count != 4 || index < 0 || index >= CODES) bad_line(path, line_number, line);
        if (key == "pdac_cal") begin
          if (pdac_cal_n[index] >= CAL_POINTS) bad_line(path, line_number, line);
          if (pdac_cal_n[index] > 0 && a <= pdac_cal_v[index][pdac_cal_n[index]-1])
            bad_line(path, line_number, line);
          pdac_cal_v[index][pdac_cal_n[index]] = a;
          pdac_cal_i[index][pdac_cal_n[index]] = b;
          pdac_cal_n[index]++;
        end else begin
          if (ndac_cal_n[index] >= CAL_POINTS) bad_line(path, line_number, line);
          if (ndac_cal_n[index] > 0 && a <= ndac_cal_v[index][ndac_cal_n[index]-1])
            bad_line(path, line_number, line);
          ndac_cal_v[index][ndac_cal_n[index]] = a;
          ndac_cal_i[index][ndac_cal_n[index]] = b;
          ndac_cal_n[index]++;
        end
      end else if (key == "mc") begin
        count = $sscanf(line, "%s %g %g %g %s", key, a, b, c, extra);
        if (count != 4 || mc_n >= MC_POINTS) bad_line(path, line_number, line);
        if (mc_n > 0 && (a <= mc_gate[mc_n-1] || c < mc_current[mc_n-1]))
          bad_line(path, line_number, line);
        mc_gate[mc_n] = a;
        mc_cal[mc_n] = b;
        mc_current[mc_n] = c;
        mc_n++;
      end else if (key == "hold") begin
        count = $sscanf(line, "%s %g %g %g %s", key, a, b, c, extra);
        if (count != 4 || hold_n >= 2) bad_line(path, line_number, line);
        if (hold_n == 1 && a <= hold_current[0]) bad_line(path, line_number, line);
        hold_current[hold_n] = a;
        hold_step[hold_n] = b;
        hold_droop[hold_n] = c;
        hold_n++;
      end else if (key == "delay") begin
        count = $sscanf(line, "%s %d %g %g %g %g %s", key, index, a, b, c, d, extra);
        if (count != 6 || index < 0 || index >= CODES) bad_line(path, line_number, line);
        delay_anodic_start[index] = a;
        delay_anodic_stop[index] = b;
        delay_cathodic_start[index] = c;
        delay_cathodic_stop[index] = d;
        seen_delay[index] = 1;
      end else begin
        bad_line(path, line_number, line);
      end
    end
    $fclose(fd);

    // COMPLETENESS
    if (!seen_vdd) $fatal(1, "model: %s has no vdd", path);
    if (!seen_window) $fatal(1, "model: %s has no window", path);
    for (int k = 0; k < CODES; k++) begin
      if (!seen_pe[k]) $fatal(1, "model: %s has no pdac_elec %0d", path, k);
      if (!seen_ne[k]) $fatal(1, "model: %s has no ndac_elec %0d", path, k);
      if (!seen_neo[k]) $fatal(1, "model: %s has no ndac_elec_offset %0d", path, k);
      if (!seen_nco[k]) $fatal(1, "model: %s has no ndac_cal_offset %0d", path, k);
      if (pdac_cal_n[k] < 2) $fatal(1, "model: %s has fewer than 2 pdac_cal points at code %0d", path, k);
      if (ndac_cal_n[k] < 2) $fatal(1, "model: %s has fewer than 2 ndac_cal points at code %0d", path, k);
      if (!seen_delay[k]) $fatal(1, "model: %s has no delay %0d", path, k);
    end
    if (mc_n < 2) $fatal(1, "model: %s has fewer than 2 mc points", path);
    if (hold_n != 2) $fatal(1, "model: %s needs 2 hold points, has %0d", path, hold_n);
  endtask

  task automatic bad_line(input string path, input integer line_number, input string line);
    $fatal(1, "model: %s line %0d does not parse: %s", path, line_number, line);
  endtask

  // INTERPOLATION
  // Linear inside each table, held at its end values outside it.
  function automatic real pdac_cal_at(input integer index, input real volts);
    integer n;
    n = pdac_cal_n[index];
    if (volts <= pdac_cal_v[index][0]) return pdac_cal_i[index][0];
    for (int k = 1; k < n; k++)
      if (volts <= pdac_cal_v[index][k])
        return pdac_cal_i[index][k-1] + (pdac_cal_i[index][k] - pdac_cal_i[index][k-1])
               * (volts - pdac_cal_v[index][k-1]) / (pdac_cal_v[index][k] - pdac_cal_v[index][k-1]);
    return pdac_cal_i[index][n-1];
  endfunction

  function automatic real ndac_cal_at(input integer index, input real volts);
    integer n;
    n = ndac_cal_n[index];
    if (volts <= ndac_cal_v[index][0]) return ndac_cal_i[index][0];
    for (int k = 1; k < n; k++)
      if (volts <= ndac_cal_v[index][k])
        return ndac_cal_i[index][k-1] + (ndac_cal_i[index][k] - ndac_cal_i[index][k-1])
               * (volts - ndac_cal_v[index][k-1]) / (ndac_cal_v[index][k] - ndac_cal_v[index][k-1]);
    return ndac_cal_i[index][n-1];
  endfunction

  // Row below a gate voltage in Mc's table, by bisection.
  function automatic integer mc_row(input real gate);
    integer low, high, middle;
    low = 0;
    high = mc_n - 1;
    while (high - low > 1) begin
      middle = (low + high) / 2;
      if (mc_gate[middle] <= gate) low = middle;
      else high = middle;
    end
    return low;
  endfunction

  function automatic real mc_current_at(input real gate);
    integer row;
    if (gate <= mc_gate[0]) return mc_current[0];
    if (gate >= mc_gate[mc_n-1]) return mc_current[mc_n-1];
    row = mc_row(gate);
    return mc_current[row] + (mc_current[row+1] - mc_current[row])
           * (gate - mc_gate[row]) / (mc_gate[row+1] - mc_gate[row]);
  endfunction

  function automatic real mc_cal_at(input real gate);
    integer row;
    if (gate <= mc_gate[0]) return mc_cal[0];
    if (gate >= mc_gate[mc_n-1]) return mc_cal[mc_n-1];
    row = mc_row(gate);
    return mc_cal[row] + (mc_cal[row+1] - mc_cal[row])
           * (gate - mc_gate[row]) / (mc_gate[row+1] - mc_gate[row]);
  endfunction

  function automatic real hold_at(input real current, input bit droop);
    real low, high, share;
    low = droop ? hold_droop[0] : hold_step[0];
    high = droop ? hold_droop[1] : hold_step[1];
    if (current <= hold_current[0]) return low;
    if (current >= hold_current[1]) return high;
    share = (current - hold_current[0]) / (hold_current[1] - hold_current[0]);
    return low + (high - low) * share;
  endfunction

  // ACAL POINT
  // Mc's gate where Mc takes what the two DACs leave on CAL. The balance
  // rises with the gate, so bisection over Mc's table finds it.
  function automatic real acal_balance(input integer pcode, input integer ncode, input real gate);
    real cal_volts;
    cal_volts = mc_cal_at(gate);
    return mc_current_at(gate) - (pdac_cal_at(pcode, cal_volts) - ndac_cal_at(ncode, cal_volts) + cal_inject);
  endfunction

  function automatic real acal_gate(input integer pcode, input integer ncode);
    real low, high, middle;
    low = mc_gate[0];
    high = mc_gate[mc_n-1];
    if (acal_balance(pcode, ncode, low) >= 0.0) return low;
    if (acal_balance(pcode, ncode, high) <= 0.0) return high;
    repeat (60) begin
      middle = 0.5 * (low + high);
      if (acal_balance(pcode, ncode, middle) < 0.0) low = middle;
      else high = middle;
    end
    return 0.5 * (low + high);
  endfunction

  // SETTLED OUTPUTS
  // The model reads the sequencer's outputs 1 ps after each edge, once every
  // register has taken its new value, data before enables, and times every
  // phase from the edge itself. Watching the outputs directly would let a
  // process wake between two registers' updates in zero time. S5 and the
  // comparator's strobe change on the falling edge and are read there.
  localparam real SETTLE_NS = 0.001;
  logic [4:0] pbits_s, nbits_s;
  logic       p_elec_s, n_elec_s, offset_s, s5_s, mc_release_s, strobe_s;

  initial begin
    pbits_s = '0;
    nbits_s = '0;
    {p_elec_s, n_elec_s, offset_s, s5_s, mc_release_s, strobe_s} = '0;
  end

  always @(posedge clk or negedge rst_n) begin
    #(SETTLE_NS);
    pbits_s = pbits;
    nbits_s = nbits;
    offset_s = offset;
    mc_release_s = mc_release;
    p_elec_s = p_elec;
    n_elec_s = n_elec;
  end

  always @(negedge clk or negedge rst_n) begin
    #(SETTLE_NS);
    s5_s = s5;
    strobe_s = strobe;
  end

  function automatic real after_edge(input real delay_s);
    return (delay_s * 1e9 > SETTLE_NS) ? delay_s * 1e9 - SETTLE_NS : 0.0;
  endfunction

  // COMPARATOR
  // Latched on the strobe from the currents that the sequencer has just set.
  always @(posedge strobe_s or negedge rst_n)
    if (!rst_n) cmp <= 1'b0;
    else begin
      real sink;
      sink = offset_s ? ndac_cal_offset[nbits_s] : ndac_cal_at(nbits_s, 0.5 * vdd);
      cmp <= (pdac_cal_at(pbits_s, 0.5 * vdd) - sink + cal_inject) > 0.0;
    end

  // PHASE STATE
  logic [4:0] phase_code, cathodic_bits;   // anodic code, sink code on ELEC
  real anodic_a;
  bit  cathodic_on;
  real anodic_start_s, anodic_stop_s, cathodic_start_s, cathodic_stop_s;

  // A negative delay, a start that carries more charge than an ideal step
  // or a stop that carries less, cannot run before its edge. It is moved to
  // the phase's other end, which keeps the phase's charge.
  task automatic shift_delays(input real start, input real stop, output real start_out, output real stop_out);
    if (start < 0.0) begin
      stop = stop - start;
      start = 0.0;
    end
    if (stop < 0.0) begin
      start = start - stop;
      stop = 0.0;
    end
    start_out = start;
    stop_out = stop;
  endtask

  // ACAL AND HOLD
  real acal_gate_v, acal_cal_v, acal_mc_a;   // last ACAL point
  bit  acal_in_window;
  real held_gate_v, held_droop_vps, held_since_ns;
  bit  mc_held;

  always @(s5_s or pbits_s or nbits_s or cal_inject)
    if (s5_s) begin
      acal_gate_v = acal_gate(pbits_s, nbits_s);
      acal_cal_v = mc_cal_at(acal_gate_v);
      acal_mc_a = mc_current_at(acal_gate_v);
      acal_in_window = (pbits_s == 0) || (acal_cal_v >= window_low && acal_cal_v <= window_high);
      mc_held = 1'b0;
    end

  always @(negedge s5_s)
    if (mc_release_s) begin
      held_gate_v = acal_gate_v + hold_at(acal_mc_a, 1'b0);
      held_droop_vps = hold_at(acal_mc_a, 1'b1);
      held_since_ns = $realtime;
      mc_held = acal_in_window;
      update();
    end

  // Mc's gate is clamped to VSS as the cathodic phase stops.
  always @(negedge mc_release_s)
    if (!s5_s) mc_held <= #(after_edge(cathodic_stop_s)) 1'b0;

  // PHASES
  // Each phase's current starts and stops at its measured delay after the
  // clock edge. CATHODIC runs with the pDAC off, so its delays take the code
  // of the anodic phase before it.
  initial begin
    anodic_start_s = 0.0;
    anodic_stop_s = 0.0;
    cathodic_start_s = 0.0;
    cathodic_stop_s = 0.0;
    phase_code = '0;
    cathodic_bits = '0;
    anodic_a = 0.0;
    cathodic_on = 1'b0;
    mc_held = 1'b0;
    i_elec = 0.0;
    q_elec = 0.0;
    v_elec = 0.0;
  end

  always @(posedge p_elec_s) begin
    phase_code = pbits_s;
    shift_delays(delay_anodic_start[pbits_s], delay_anodic_stop[pbits_s], anodic_start_s, anodic_stop_s);
    anodic_a <= #(after_edge(anodic_start_s)) pdac_elec[pbits_s];
  end

  always @(negedge p_elec_s) anodic_a <= #(after_edge(anodic_stop_s)) 0.0;

  always @(posedge n_elec_s) begin
    logic [4:0] index;
    index = (pbits_s != 0) ? pbits_s : phase_code;
    cathodic_bits = nbits_s;
    shift_delays(delay_cathodic_start[index], delay_cathodic_stop[index], cathodic_start_s, cathodic_stop_s);
    cathodic_on <= #(after_edge(cathodic_start_s)) 1'b1;
  end

  always @(negedge n_elec_s) cathodic_on <= #(after_edge(cathodic_stop_s)) 1'b0;

  // ELECTRODE
  // The current is recomputed at each change and every microsecond while Mc
  // droops, and its charge is summed over each interval.
  real last_update_ns;
  initial last_update_ns = 0.0;

  function automatic real mc_now();
    if (!mc_held) return 0.0;
    return mc_current_at(held_gate_v + held_droop_vps * ($realtime - held_since_ns) * 1e-9);
  endfunction

  task automatic update();
    real now;
    now = $realtime;
    q_elec = q_elec + i_elec * (now - last_update_ns) * 1e-9;
    last_update_ns = now;
    i_elec = anodic_a - (cathodic_on ? ndac_elec[cathodic_bits] + mc_now() : 0.0);
  endtask

  always @(anodic_a or cathodic_on or mc_held) update();
  always #(TICK_NS) update();

  always @(i_elec or elec_inject) v_elec = (i_elec + elec_inject) * LOAD_OHMS;

endmodule
