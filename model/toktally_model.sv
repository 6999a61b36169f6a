// -----------------------------------------------------------------------------
// toktally_model.sv : real-number model of the toktally pixel
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module toktally_model (
  input  real       iph,
  input  wire       gr,
  input  wire       power_down,
  input  wire       read,
  input  wire       write,
  input  wire       saturate,
  inout  wire [7:0] column,
  output reg        spike,
  output real       supply_current
);

  // ---------------------------------------------------------------------------
  // Parameters of one corner
  // ---------------------------------------------------------------------------
  // Written by the model bench from block simulations at that corner, one
  // "name value" pair a line, in the units of the names.
  real charge_fc;       // charge from the release level to the trip level
  real vc_v;            // reset level
  real trip_v;          // comparator's DC trip level
  real leak_pa;         // node's net leakage, positive towards vc
  real dead_300pa_ns;   // trip to reset release, node at the 300 pA slope
  real dead_1na_ns;
  real dead_5na_ns;
  real reset_ns;        // spike width
  real wake_ns;         // power-down release to the end of the first spike
  real run_na;          // supply current while integrating
  real powerdown_na;    // supply current otherwise

  real capacitance;     // C = Q / (VC - VTRIP)

  task automatic load_parameters;
    reg [8*256-1:0] path, name, line, rest;
    integer file, found;
    real value;
    reg [10:0] given;

    if (!$value$plusargs("model_params=%s", path))
      $fatal(1, "toktally_model: no +model_params=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "toktally_model: cannot open %0s", path);

    given = 0;
    while ($fgets(line, file)) begin
      found = $sscanf(line, "%s %f %s", name, value, rest);
      if (found <= 0 || name == "#")
        continue;
      if (found != 2)
        $fatal(1, "toktally_model: unreadable line in %0s", path);

      if      (name == "charge_fc")     begin charge_fc     = value; given[0] = 1'b1; end
      else if (name == "vc_v")          begin vc_v          = value; given[1] = 1'b1; end
      else if (name == "trip_v")        begin trip_v        = value; given[2] = 1'b1; end
      else if (name == "leak_pa")       begin leak_pa       = value; given[3] = 1'b1; end
      else if (name == "dead_300pa_ns") begin dead_300pa_ns = value; given[4] = 1'b1; end
      else if (name == "dead_1na_ns")   begin dead_1na_ns   = value; given[5] = 1'b1; end
      else if (name == "dead_5na_ns")   begin dead_5na_ns   = value; given[6] = 1'b1; end
      else if (name == "reset_ns")      begin reset_ns      = value; given[7] = 1'b1; end
      else if (name == "wake_ns")       begin wake_ns       = value; given[8] = 1'b1; end
      else if (name == "run_na")        begin run_na        = value; given[9] = 1'b1; end
      else if (name == "powerdown_na")  begin powerdown_na  = value; given[10] = 1'b1; end
      else
        $fatal(1, "toktally_model: unknown parameter %0s in %0s", name, path);
    end
    $fclose(file);
    if (given != 11'h7ff)
      $fatal(1, "toktally_model: parameters missing from %0s (found %b)", path, given);
    if (vc_v <= trip_v || charge_fc <= 0.0 || reset_ns <= 0.0)
      $fatal(1, "toktally_model: implausible parameters in %0s", path);

    capacitance = charge_fc * 1e-15 / (vc_v - trip_v);
  endtask

  // ---------------------------------------------------------------------------
  // Pulse-frequency equations
  // ---------------------------------------------------------------------------
  // The node discharges at (Iph - Ileak) / C from its release and trips after
  // C (VC - VTRIP) of charge. The reset is released a dead time td(Iph)
  // after the trip, so the period is C (VC - VTRIP) / (Iph - Ileak) + td.
  function automatic real discharge_current(input real photocurrent);
    discharge_current = photocurrent - leak_pa * 1e-12;
  endfunction

  // td is interpolated in log(Iph) between the three measured slopes and
  // held at the end values outside them.
  function automatic real dead_time_ns(input real photocurrent);
    real x;
    x = $ln(photocurrent);
    if (photocurrent <= 300e-12)
      dead_time_ns = dead_300pa_ns;
    else if (photocurrent <= 1e-9)
      dead_time_ns = dead_300pa_ns + (dead_1na_ns - dead_300pa_ns)
                   * (x - $ln(300e-12)) / ($ln(1e-9) - $ln(300e-12));
    else if (photocurrent <= 5e-9)
      dead_time_ns = dead_1na_ns + (dead_5na_ns - dead_1na_ns)
                   * (x - $ln(1e-9)) / ($ln(5e-9) - $ln(1e-9));
    else
      dead_time_ns = dead_5na_ns;
  endfunction

  // ---------------------------------------------------------------------------
  // Modes
  // ---------------------------------------------------------------------------
  // gr low holds the node at VC through the reset switch. The comparator
  // decides only with gr high and power_down low, so a node left free by
  // power_down with gr high goes on discharging and trips once the
  // comparator is enabled again.
  wire node_free     = gr;
  wire comparator_on = gr && !power_down;

  realtime released_at;      // last power-down release
  initial released_at = -1e9;
  always @(negedge power_down) released_at = $realtime;

  // ---------------------------------------------------------------------------
  // Sense node
  // ---------------------------------------------------------------------------
  // charge holds what the photocurrent has taken from the node since its
  // release. A trip starts a spike that always completes, because the fire
  // latch holds the decision against a later gr fall or power-down.
  real     charge;
  realtime updated_at;
  reg      deciding;
  event    inputs_changed;
  event    tripped;

  always @(iph, node_free, comparator_on) -> inputs_changed;

  initial begin
    spike    = 1'b0;
    deciding = 1'b0;
    charge   = 0.0;
    load_parameters();
    updated_at = $realtime;

    forever begin
      real current, wait_ns;
      reg  was_free;

      current  = discharge_current(iph);
      was_free = node_free;
      if (comparator_on && !deciding && current > 0.0) begin
        wait_ns = (capacitance * (vc_v - trip_v) - charge) / current * 1e9;
        if (wait_ns < 0.0)
          wait_ns = 0.0;
        fork : ramp
          begin
            #(wait_ns);
            charge = capacitance * (vc_v - trip_v);
            updated_at = $realtime;
            -> tripped;
            deciding = 1'b1;
          end
          @inputs_changed;
        join_any
        disable ramp;
      end else
        @(inputs_changed or negedge deciding);

      // charge taken while the last current flowed
      // Only an interval that was free from its start counts. A node that
      // was held is at VC when gr rises.
      if (!deciding) begin
        if (node_free && was_free)
          charge = charge + current * ($realtime - updated_at) * 1e-9;
        else
          charge = 0.0;
        if (charge < 0.0)
          charge = 0.0;
      end
      updated_at = $realtime;
    end
  end

  // spike and reset release
  always @(tripped) begin : fire
    real dead_ns, end_at;

    dead_ns = dead_time_ns(iph);
    end_at  = $realtime + dead_ns;
    if (end_at < released_at + wake_ns)
      end_at = released_at + wake_ns;

    if (end_at - reset_ns > $realtime)
      #(end_at - reset_ns - $realtime);
    spike = 1'b1;
    #(reset_ns);
    spike      = 1'b0;
    charge     = 0.0;
    updated_at = $realtime;
    deciding   = 1'b0;
  end

  // ---------------------------------------------------------------------------
  // Count and column
  // ---------------------------------------------------------------------------
  // B takes A + 1 while the spike is high. The B cells are static, so the
  // count is kept through power-down for as long as vdd is.
  reg [7:0] count;
  reg       saturating;
  initial count = 8'hxx;

  // The driver takes saturate only while hold is high, that is with gr low
  // and no spike in flight, so a window keeps the level it found at gr
  // rising and a spike that outlives gr keeps it too.
  always @(saturate, gr, deciding)
    if (!gr && !deciding) saturating = saturate;

  always @(posedge spike)
    if (!(saturating && count == 8'hff)) count = count + 8'd1;

  always @(write, column) if (write) count = column;

  assign column = read ? count : 8'bz;

  // ---------------------------------------------------------------------------
  // Supply
  // ---------------------------------------------------------------------------
  always @(comparator_on, run_na, powerdown_na)
    supply_current = (comparator_on ? run_na : powerdown_na) * 1e-9;

endmodule
