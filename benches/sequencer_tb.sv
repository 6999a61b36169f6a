// -----------------------------------------------------------------------------
// sequencer_tb.sv : sequencer driving the pixel model, self-checking
// -----------------------------------------------------------------------------
`timescale 1ns / 1fs

module sequencer_tb;

  // ---------------------------------------------------------------------------
  // Settings
  // ---------------------------------------------------------------------------
  localparam int  CLOCK_NS         = 20;
  localparam int  WINDOW_NS        = 100_000;

  // limits of the pixel and of the column timing it was verified with
  localparam real WAKE_MIN_NS      = 500.0;
  localparam real GUARD_MIN_NS     = 150.0;
  localparam real DEAD_MAX_NS      = 100.0;
  localparam real SETUP_MIN_NS     = 50.0;
  localparam real WRITE_MIN_NS     = 80.0;
  localparam real HOLD_MIN_NS      = 30.0;
  localparam int  COLUMN_SETTLE_NS = 50;

  localparam real FRAME_LIMIT_NS   = 2.0 * WINDOW_NS + 10_000.0;
  localparam real BENCH_LIMIT_NS   = 10.0 * FRAME_LIMIT_NS;

  // ---------------------------------------------------------------------------
  // Sequencer, pixel and column
  // ---------------------------------------------------------------------------
  logic       clk = 1'b0;
  logic       rst_n;
  logic       frame_request = 1'b0;
  logic       saturate_request = 1'b0;
  wire        power_down, gr, read, write, saturate, column_drive, count_valid, busy;
  wire  [7:0] column_word, count;
  wire  [7:0] column;
  wire  [7:0] column_late;
  logic [7:0] column_in;
  real        iph = 0.0;
  real        light = 0.0;
  wire        spike;
  real        supply_current;

  always #(CLOCK_NS / 2.0) clk = ~clk;

  toktally_sequencer #(
    .CLOCK_NS (CLOCK_NS),
    .WINDOW_NS(WINDOW_NS)
  ) sequencer (
    .clk(clk), .rst_n(rst_n), .frame_request(frame_request),
    .saturate_request(saturate_request),
    .power_down(power_down), .gr(gr), .read(read), .write(write), .saturate(saturate),
    .column_drive(column_drive), .column_word(column_word), .column_in(column_in),
    .count(count), .count_valid(count_valid), .busy(busy)
  );

  toktally_model pixel (
    .iph(iph), .gr(gr), .power_down(power_down), .read(read), .write(write),
    .saturate(saturate), .column(column), .spike(spike), .supply_current(supply_current)
  );

  assign column = column_drive ? column_word : 8'bz;

  // The sequencer sees the column as unknown until it has held one value for
  // the column's settling time, so an early capture reads x.
  assign #(COLUMN_SETTLE_NS) column_late = column;
  always @(column, column_late) column_in = (column_late === column) ? column : 8'bx;

  // light is constant through a frame, gr low included
  always @(light) iph = light;

  // ---------------------------------------------------------------------------
  // Failures
  // ---------------------------------------------------------------------------
  int failures = 0;
  int frame    = 0;

  function automatic void fail(input string what);
    failures++;
    $display("FAIL frame %0d at %0.1f ns: %0s", frame, $realtime, what);
  endfunction

  // ---------------------------------------------------------------------------
  // Frame record
  // ---------------------------------------------------------------------------
  realtime power_down_fell_at, gr_rose_at;
  realtime gr_fell_at = -1.0e9;
  realtime read_fell_at = -1.0e9;
  realtime drive_fell_at = -1.0e9;
  realtime drive_rose_at = -1.0e9;
  realtime write_rose_at, write_fell_at, column_changed_at;
  int      writes, windows, reads, spikes, spikes_after_gr;
  bit      reading, frame_saturate;

  task automatic start_frame;
    writes          = 0;
    windows         = 0;
    reads           = 0;
    spikes          = 0;
    spikes_after_gr = 0;
    reading         = 1'b0;
  endtask

  always @(column) column_changed_at = $realtime;

  // ---------------------------------------------------------------------------
  // Checks at the edges
  // ---------------------------------------------------------------------------
  task automatic check_overlaps;
    #0;
    if (read && gr)           fail("read high with gr high");
    if (read && write)        fail("read high with write high");
    if (write && gr)          fail("write high with gr high");
    if (read && column_drive) fail("column drivers on during read");
    if (gr && column_drive)   fail("column drivers on during the window");
    if (gr && power_down)     fail("gr high in power-down");
    if (write && power_down)  fail("write high in power-down");
    if (read && power_down)   fail("read high in power-down");
  endtask

  task automatic check_write_rise;
    write_rose_at = $realtime;
    writes++;
    if ($realtime - power_down_fell_at < WAKE_MIN_NS)
      fail($sformatf("write rose %0.1f ns after the power-down release, under %0.1f ns",
                     $realtime - power_down_fell_at, WAKE_MIN_NS));
    if (!column_drive)
      fail("write rose with the column drivers off");
    else if (column !== 8'h00)
      fail($sformatf("write rose with column %b, not 0", column));
    if ($realtime - column_changed_at < SETUP_MIN_NS)
      fail($sformatf("column set %0.1f ns before write, under %0.1f ns",
                     $realtime - column_changed_at, SETUP_MIN_NS));
  endtask

  task automatic check_write_fall;
    write_fell_at = $realtime;
    spikes        = 0;
    if ($realtime - write_rose_at < WRITE_MIN_NS)
      fail($sformatf("write pulse %0.1f ns, under %0.1f ns",
                     $realtime - write_rose_at, WRITE_MIN_NS));
    if (!column_drive)
      fail("column drivers off as write fell");
  endtask

  task automatic check_drive_fall;
    drive_fell_at = $realtime;
    if ($realtime - write_fell_at < HOLD_MIN_NS)
      fail($sformatf("column held %0.1f ns after write, under %0.1f ns",
                     $realtime - write_fell_at, HOLD_MIN_NS));
  endtask

  // Edges on the same time step pass check_overlaps, so the drivers are also
  // checked for a separate edge from read and power_down.
  task automatic check_drive_rise;
    drive_rose_at = $realtime;
    #0;
    if (read_fell_at >= $realtime)
      fail("column drivers on as read fell");
  endtask

  task automatic check_power_down_rise;
    #0;
    if (drive_rose_at >= $realtime)
      fail("power_down rose as the column drivers came on");
  endtask

  task automatic check_gr_rise;
    gr_rose_at = $realtime;
    windows++;
    if (writes != 1)
      fail($sformatf("%0d clears before the window, not 1", writes));
    if ($realtime - power_down_fell_at < WAKE_MIN_NS)
      fail($sformatf("wake %0.1f ns, under %0.1f ns",
                     $realtime - power_down_fell_at, WAKE_MIN_NS));
    if (saturate !== frame_saturate)
      fail($sformatf("window opened with saturate %b, requested %b", saturate, frame_saturate));
  endtask

  task automatic check_gr_fall;
    gr_fell_at = $realtime;
    if ($realtime - gr_rose_at < WINDOW_NS || $realtime - gr_rose_at >= WINDOW_NS + CLOCK_NS)
      fail($sformatf("window %0.1f ns, set for %0d ns", $realtime - gr_rose_at, WINDOW_NS));
  endtask

  task automatic check_read_rise;
    reading = 1'b1;
    reads++;
    if (windows != 1)
      fail($sformatf("read after %0d windows, not 1", windows));
    if ($realtime - gr_fell_at < GUARD_MIN_NS)
      fail($sformatf("guard %0.1f ns, under %0.1f ns",
                     $realtime - gr_fell_at, GUARD_MIN_NS));
    #0;
    if (drive_fell_at >= $realtime)
      fail("column drivers released as read rose");
  endtask

  task automatic check_saturate_change;
    #0;
    if (gr)
      fail($sformatf("saturate changed to %b with gr high", saturate));
    else if ($realtime - gr_fell_at < GUARD_MIN_NS)
      fail($sformatf("saturate changed %0.1f ns after gr fell, under %0.1f ns",
                     $realtime - gr_fell_at, GUARD_MIN_NS));
  endtask

  // In power-down the columns must carry word 0, from reset on.
  task automatic check_power_down_columns;
    #0;
    if (power_down !== 1'b0
        && (column_drive !== 1'b1 || column_word !== 8'h00 || column !== 8'h00))
      fail($sformatf("power_down %b with column_drive %b, column_word %h, column %h",
                     power_down, column_drive, column_word, column));
  endtask

  task automatic check_spike;
    spikes++;
    if (reading)
      fail("spike started after read rose");
    else if (!gr) begin
      spikes_after_gr++;
      if ($realtime - gr_fell_at > DEAD_MAX_NS)
        fail($sformatf("spike started %0.1f ns after gr fell", $realtime - gr_fell_at));
    end
  endtask

  // Edges from x at time zero are not judged, so the monitors start once
  // reset has been released.
  bit armed = 1'b0;

  initial begin
    wait (armed);
    fork
      forever @(gr, read, write, column_drive, power_down) check_overlaps();
      forever @(negedge power_down)   power_down_fell_at = $realtime;
      forever @(posedge power_down)   check_power_down_rise();
      forever @(posedge write)        check_write_rise();
      forever @(negedge write)        check_write_fall();
      forever @(negedge column_drive) check_drive_fall();
      forever @(posedge column_drive) check_drive_rise();
      forever @(negedge read)         read_fell_at = $realtime;
      forever @(saturate)             check_saturate_change();
      forever @(posedge gr)           check_gr_rise();
      forever @(negedge gr)           check_gr_fall();
      forever @(posedge read)         check_read_rise();
      forever @(posedge spike)        check_spike();
    join
  end

  initial begin
    wait (rst_n === 1'b0);
    #1;
    forever begin
      check_power_down_columns();
      @(power_down, column_drive, column_word, column);
    end
  end

  // ---------------------------------------------------------------------------
  // Frames
  // ---------------------------------------------------------------------------
  function automatic bit powered_down;
    return power_down === 1'b1 && gr === 1'b0 && read === 1'b0 && write === 1'b0
        && column_drive === 1'b1 && column_word === 8'h00 && busy === 1'b0;
  endfunction

  // With request_again, a second request half way through the window must
  // be ignored. saturate_request is inverted outside the request cycle, so
  // a level taken at any other time shows.
  task automatic run_frame(input real current, input int fewest, input int most,
                           input bit request_again, input bit saturating);
    bit       finished;
    bit [7:0] expected;

    frame++;
    light          = current;
    frame_saturate = saturating;
    start_frame();

    @(negedge clk) begin
      frame_request    = 1'b1;
      saturate_request = saturating;
    end
    @(negedge clk) begin
      frame_request    = 1'b0;
      saturate_request = !saturating;
    end
    if (busy !== 1'b1)
      fail("busy not high after the frame request");
    if (count_valid !== 1'b0)
      fail("count_valid not low after the frame request");

    if (request_again) begin
      @(posedge gr);
      #(WINDOW_NS / 2);
      @(negedge clk) frame_request = 1'b1;
      @(negedge clk) frame_request = 1'b0;
    end

    finished = 1'b0;
    fork : frame_wait
      begin
        @(posedge count_valid);
        finished = 1'b1;
      end
      #(FRAME_LIMIT_NS);
    join_any
    disable frame_wait;

    if (!finished) begin
      fail($sformatf("no count within %0.1f ns", FRAME_LIMIT_NS));
      return;
    end

    @(negedge clk);
    expected = (saturating && spikes > 255) ? 8'hff : spikes[7:0];
    if (count !== expected)
      fail($sformatf("count %0d, expected %0d from %0d spikes since the clear, saturate %b",
                     count, expected, spikes, saturating));
    if (spikes < fewest || spikes > most)
      fail($sformatf("%0d spikes, the frame is set for %0d to %0d", spikes, fewest, most));

    wait (busy !== 1'b1);
    @(negedge clk);
    if (!powered_down())      fail("outputs not in power-down after the frame");
    if (count_valid !== 1'b1) fail("count_valid not high after the frame");
    if (reads != 1)           fail($sformatf("%0d reads, not 1", reads));
    if (windows != 1)         fail($sformatf("%0d windows, not 1", windows));

    $display("frame %0d: iph %0.1f nA, saturate %b, %0d spikes (%0d after gr fell), count %0d",
             frame, current * 1e9, saturating, spikes, spikes_after_gr, count);
  endtask

  initial begin
    #1 rst_n = 1'b0;
    #(5 * CLOCK_NS + 2);
    if (!powered_down() || count_valid !== 1'b0)
      fail("outputs not in power-down during reset");
    rst_n = 1'b1;
    #(10 * CLOCK_NS);
    if (!powered_down() || count_valid !== 1'b0)
      fail("outputs not in power-down after reset");
    armed = 1'b1;

    // 0x7F and 0xFF crossings, a dark frame after the wrapped count, then
    // firing near the dead-time limit, so that a spike is often in flight as
    // gr falls
    run_frame(5e-9,     30,   80, 1'b0, 1'b0);
    run_frame(15e-9,   130,  200, 1'b1, 1'b0);
    run_frame(40e-9,   257,  511, 1'b0, 1'b0);
    run_frame(0.0,       0,    0, 1'b0, 1'b0);
    run_frame(500e-9, 1000, 4000, 1'b0, 1'b0);

    // saturating past 0xFF, below it, and with a spike in flight, then
    // wrapping again
    run_frame(40e-9,   257,  511, 1'b1, 1'b1);
    run_frame(5e-9,     30,   80, 1'b0, 1'b1);
    run_frame(500e-9, 1000, 4000, 1'b0, 1'b1);
    run_frame(40e-9,   257,  511, 1'b0, 1'b0);

    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #(BENCH_LIMIT_NS);
    fail("bench still running");
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
