// -----------------------------------------------------------------------------
// rates_tb.sv : model's firing period at listed photocurrents
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module rates_tb;

  real       iph;
  reg        gr, power_down, read, write;
  reg        saturate = 1'b0;
  wire [7:0] column;
  wire       spike;
  real       supply_current;

  toktally_model pixel (
    .iph(iph), .gr(gr), .power_down(power_down), .read(read), .write(write),
    .saturate(saturate), .column(column), .spike(spike), .supply_current(supply_current)
  );

  // Each current starts from reset with gr low. The first spike ends a
  // ramp from VC as every later one does, so the period is taken between
  // the second and third spikes.
  initial begin
    string   path;
    integer  file, found;
    real     current;
    realtime second, third;

    power_down = 1'b0;
    gr         = 1'b0;
    read       = 1'b0;
    write      = 1'b0;
    iph        = 0.0;

    if (!$value$plusargs("currents=%s", path))
      $fatal(1, "rates_tb: no +currents=FILE");
    file = $fopen(path, "r");
    if (file == 0)
      $fatal(1, "rates_tb: cannot open %0s", path);

    #1000;
    while (!$feof(file)) begin
      found = $fscanf(file, "%f\n", current);
      if (found != 1)
        $fatal(1, "rates_tb: unreadable current in %0s", path);

      iph = current;
      #100 gr = 1'b1;
      @(posedge spike);
      @(posedge spike) second = $realtime;
      @(posedge spike) third  = $realtime;
      gr = 1'b0;
      $display("period current_a=%.6e period_ns=%.9f", current, third - second);
      #200;
    end
    $fclose(file);
    $display("done");
    $finish;
  end

endmodule
