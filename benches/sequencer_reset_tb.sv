// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv : unknown or wrong sequencer outputs through reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int CLOCK_NS = 20;
  localparam int OUTPUTS  = 24;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       frame_request = 1'b0;
  logic       saturate_request = 1'b0;
  wire        power_down, gr, read, write, saturate, column_drive, count_valid, busy;
  wire  [7:0] column_word, count;

  // The column floats outside a read.
  wire  [7:0] column_in = 8'bz;

  always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

  toktally_sequencer #(
    .CLOCK_NS (CLOCK_NS),
    .WINDOW_NS(2_000)
  ) sequencer (
    .clk(clk), .rst_n(rst_n), .frame_request(frame_request),
    .saturate_request(saturate_request),
    .power_down(power_down), .gr(gr), .read(read), .write(write), .saturate(saturate),
    .column_drive(column_drive), .column_word(column_word), .column_in(column_in),
    .count(count), .count_valid(count_valid), .busy(busy)
  );

  // ---------------------------------------------------------------------------
  // Output bits and their names
  // ---------------------------------------------------------------------------
  wire [OUTPUTS-1:0] outputs = {saturate, power_down, gr, read, write, column_drive,
                                column_word, count, count_valid, busy};

  function automatic string bit_name(input int index);
    string name;
    case (index)
      23:      name = "saturate";
      22:      name = "power_down";
      21:      name = "gr";
      20:      name = "read";
      19:      name = "write";
      18:      name = "column_drive";
      1:       name = "count_valid";
      0:       name = "busy";
      default:
        if (index >= 10) name = $sformatf("column_word[%0d]", index - 10);
        else             name = $sformatf("count[%0d]", index - 2);
    endcase
    return name;
  endfunction

  // ---------------------------------------------------------------------------
  // Sampling
  // ---------------------------------------------------------------------------
  // A bit counts once however many samples find it unknown.
  logic [OUTPUTS-1:0] unknown = '0;

  task automatic sample(input string when);
    for (int index = 0; index < OUTPUTS; index++)
      if (outputs[index] !== 1'b0 && outputs[index] !== 1'b1) begin
        if (!unknown[index])
          $display("unknown %0s: %0s is %b", when, bit_name(index), outputs[index]);
        unknown[index] = 1'b1;
      end
  endtask

  // ---------------------------------------------------------------------------
  // Levels in reset and power-down
  // ---------------------------------------------------------------------------
  // The columns must carry word 0 and saturate must be low. A wrong level
  // ends the run with an error once the unknown outputs are counted.
  int wrong = 0;

  task automatic check_levels(input string when);
    if (column_drive !== 1'b1 || column_word !== 8'h00 || saturate !== 1'b0) begin
      wrong++;
      $display("wrong %0s: column_drive %b, column_word %b, saturate %b",
               when, column_drive, column_word, saturate);
    end
  endtask

  task automatic sample_reset(input string when);
    sample(when);
    check_levels(when);
  endtask

  // a frame with saturate high, up to its window or its wake
  task automatic start_frame(input bit to_window);
    @(negedge clk) begin
      frame_request    = 1'b1;
      saturate_request = 1'b1;
    end
    @(negedge clk) begin
      frame_request    = 1'b0;
      saturate_request = 1'b0;
    end
    repeat (20) @(posedge clk) #1 sample("in a frame");
    if (to_window)
      while (gr !== 1'b1) @(posedge clk) #1 sample("in a frame");
  endtask

  // ---------------------------------------------------------------------------
  // Reset, then release
  // ---------------------------------------------------------------------------
  initial begin
    int count_unknown;

    // reset before the first clock edge, then with the clock running
    #1 rst_n = 1'b0;
    #1 sample_reset("in reset, clock stopped");
    clock_on = 1'b1;
    repeat (5) @(posedge clk) #1 sample_reset("in reset, clock running");

    @(negedge clk) rst_n = 1'b1;
    repeat (50) @(posedge clk) #1 sample_reset("after release");

    // reset asserted in the wake of a frame, then in its window
    start_frame(1'b0);
    @(posedge clk) #3 rst_n = 1'b0;
    #1 sample_reset("in reset from the wake");
    @(negedge clk) rst_n = 1'b1;
    repeat (5) @(posedge clk) #1 sample_reset("after release");

    start_frame(1'b1);
    @(posedge clk) #7 rst_n = 1'b0;
    #1 sample_reset("in reset from the window");

    count_unknown = 0;
    for (int index = 0; index < OUTPUTS; index++)
      count_unknown += unknown[index];
    $display("unknown_outputs = %0d", count_unknown);
    if (wrong != 0)
      $fatal(1, "%0d samples with the columns undriven or saturate not low", wrong);
    $finish;
  end

endmodule
