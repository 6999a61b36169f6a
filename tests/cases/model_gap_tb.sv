// -----------------------------------------------------------------------------
// model_gap_tb.sv : first spike after gr was low under light
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module model_gap_tb;

  real       iph;
  reg        gr, power_down, read, write;
  reg        saturate = 1'b0;
  wire [7:0] column;
  wire       spike;
  real       supply_current;
  realtime   rose;

  toktally_model pixel (
    .iph(iph), .gr(gr), .power_down(power_down), .read(read), .write(write),
    .saturate(saturate), .column(column), .spike(spike), .supply_current(supply_current)
  );

  // light stays on through a 1 us gap with gr low
  initial begin
    power_down = 1'b0;
    read       = 1'b0;
    write      = 1'b0;
    gr         = 1'b0;
    iph        = 10e-9;
    #1000 gr = 1'b1;
    rose = $realtime;
    @(posedge spike) $display("first_spike_ns = %.6f", $realtime - rose);
    #100 gr = 1'b0;
    #1000 gr = 1'b1;
    rose = $realtime;
    @(posedge spike) $display("first_spike_ns = %.6f", $realtime - rose);
    $display("done");
    $finish;
  end

endmodule
