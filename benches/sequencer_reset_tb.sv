// -----------------------------------------------------------------------------
// sequencer_reset_tb.sv : unknown sequencer outputs through reset
// -----------------------------------------------------------------------------
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam int CLOCK_NS = 20;
  localparam int OUTPUTS  = 23;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       rst_n;
  logic       frame_request = 1'b0;
  wire        power_down, gr, read, write, column_drive, count_valid, busy;
  wire  [7:0] column_word, count;

  // The column floats outside a read.
  wire  [7:0] column_in = 8'bz;

  always #(CLOCK_NS / 2.0) if (clock_on) clk = ~clk;

  toktally_sequencer #(
    .CLOCK_NS (CLOCK_NS),
    .WINDOW_NS(2_000)
  ) sequencer (
    .clk(clk), .rst_n(rst_n), .frame_request(frame_request),
    .power_down(power_down), .gr(gr), .read(read), .write(write),
    .column_drive(column_drive), .column_word(column_word), .column_in(column_in),
    .count(count), .count_valid(count_valid), .busy(busy)
  );

  // ---------------------------------------------------------------------------
  // Output bits and their names
  // ---------------------------------------------------------------------------
  wire [OUTPUTS-1:0] outputs = {power_down, gr, read, write, column_drive,
                                column_word, count, count_valid, busy};

  function automatic string bit_name(input int index);
    string name;
    case (index)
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
  // Reset, then release
  // ---------------------------------------------------------------------------
  initial begin
    int count_unknown;

    // reset before the first clock edge, then with the clock running
    #1 rst_n = 1'b0;
    #1 sample("in reset, clock stopped");
    clock_on = 1'b1;
    repeat (5) @(posedge clk) #1 sample("in reset, clock running");

    @(negedge clk) rst_n = 1'b1;
    repeat (50) @(posedge clk) #1 sample("after release");

    // the wake of a frame
    @(negedge clk) frame_request = 1'b1;
    @(negedge clk) frame_request = 1'b0;
    repeat (20) @(posedge clk) #1 sample("in a frame");

    // reset asserted in the middle of the frame
    @(posedge clk) #3 rst_n = 1'b0;
    #1 sample("in reset from a frame");

    count_unknown = 0;
    for (int index = 0; index < OUTPUTS; index++)
      count_unknown += unknown[index];
    $display("unknown_outputs = %0d", count_unknown);
    $finish;
  end

endmodule
