// -----------------------------------------------------------------------------
// toktally_sequencer.sv : frame sequencer of the toktally pixel
// -----------------------------------------------------------------------------

module toktally_sequencer #(
  parameter int CLOCK_NS        = 20,
  parameter int WINDOW_NS       = 1_000_000,
  parameter int WAKE_NS         = 500,
  parameter int COLUMN_SETUP_NS = 50,
  parameter int WRITE_NS        = 80,
  parameter int WRITE_HOLD_NS   = 30,
  parameter int GUARD_NS        = 150,
  parameter int READ_SETTLE_NS  = 200
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       frame_request,
  input  logic       saturate_request,
  output logic       power_down,
  output logic       gr,
  output logic       read,
  output logic       write,
  output logic       saturate,
  output logic       column_drive,
  output logic [7:0] column_word,
  input  logic [7:0] column_in,
  output logic [7:0] count,
  output logic       count_valid,
  output logic       busy
);

  // ---------------------------------------------------------------------------
  // Phase lengths in cycles
  // ---------------------------------------------------------------------------
  // Each is rounded up, so a phase is never shorter than its time in ns.
  function automatic int cycles(input int ns);
    int whole;
    whole = (ns + CLOCK_NS - 1) / CLOCK_NS;
    return (whole < 1) ? 1 : whole;
  endfunction

  localparam int WAKE_CYCLES         = cycles(WAKE_NS);
  localparam int COLUMN_SETUP_CYCLES = cycles(COLUMN_SETUP_NS);
  localparam int WRITE_CYCLES        = cycles(WRITE_NS);
  localparam int WRITE_HOLD_CYCLES   = cycles(WRITE_HOLD_NS);
  localparam int WINDOW_CYCLES       = cycles(WINDOW_NS);
  localparam int GUARD_CYCLES        = cycles(GUARD_NS);
  localparam int READ_SETTLE_CYCLES  = cycles(READ_SETTLE_NS);

  function automatic int larger(input int first, input int second);
    return (first > second) ? first : second;
  endfunction

  localparam int LONGEST = larger(larger(larger(WAKE_CYCLES, COLUMN_SETUP_CYCLES),
                                         larger(WRITE_CYCLES, WRITE_HOLD_CYCLES)),
                                  larger(larger(WINDOW_CYCLES, GUARD_CYCLES),
                                         READ_SETTLE_CYCLES));
  localparam int TIMER_BITS = (LONGEST > 1) ? $clog2(LONGEST) : 1;

  // ---------------------------------------------------------------------------
  // Reset release
  // ---------------------------------------------------------------------------
  // rst_n asserts at once and is released through two flops, so that every
  // state flop leaves reset on the same edge of clk.
  logic [1:0] release_stages;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) release_stages <= 2'b00;
    else        release_stages <= {release_stages[0], 1'b1};

  assign reset_n = release_stages[1];

  // ---------------------------------------------------------------------------
  // Phases
  // ---------------------------------------------------------------------------
  typedef enum logic [3:0] {
    IDLE,
    WAKE,
    CLEAR_SETUP,
    CLEAR_PULSE,
    CLEAR_HOLD,
    DRIVERS_OFF,
    INTEGRATE,
    GUARD,
    READOUT,
    READ_OFF,
    DRIVERS_ON
  } phase_t;

  phase_t                phase, next_phase;
  logic [TIMER_BITS-1:0] timer;

  function automatic phase_t successor(input phase_t current);
    case (current)
      WAKE:        return CLEAR_SETUP;
      CLEAR_SETUP: return CLEAR_PULSE;
      CLEAR_PULSE: return CLEAR_HOLD;
      CLEAR_HOLD:  return DRIVERS_OFF;
      DRIVERS_OFF: return INTEGRATE;
      INTEGRATE:   return GUARD;
      GUARD:       return READOUT;
      READOUT:     return READ_OFF;
      READ_OFF:    return DRIVERS_ON;
      default:     return IDLE;
    endcase
  endfunction

  function automatic logic [TIMER_BITS-1:0] last_tick(input phase_t current);
    case (current)
      WAKE:        return TIMER_BITS'(WAKE_CYCLES - 1);
      CLEAR_SETUP: return TIMER_BITS'(COLUMN_SETUP_CYCLES - 1);
      CLEAR_PULSE: return TIMER_BITS'(WRITE_CYCLES - 1);
      CLEAR_HOLD:  return TIMER_BITS'(WRITE_HOLD_CYCLES - 1);
      INTEGRATE:   return TIMER_BITS'(WINDOW_CYCLES - 1);
      GUARD:       return TIMER_BITS'(GUARD_CYCLES - 1);
      READOUT:     return TIMER_BITS'(READ_SETTLE_CYCLES - 1);
      default:     return '0;
    endcase
  endfunction

  always_comb begin
    next_phase = phase;
    if (phase == IDLE) begin
      if (frame_request) next_phase = WAKE;
    end else if (timer == '0)
      next_phase = successor(phase);
  end

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase <= IDLE;
      timer <= '0;
    end else begin
      phase <= next_phase;
      if (next_phase != phase) timer <= last_tick(next_phase);
      else if (timer != '0)    timer <= timer - 1'b1;
    end

  // ---------------------------------------------------------------------------
  // Pixel controls
  // ---------------------------------------------------------------------------
  // Every control is a flop set from the next phase, because a glitch on gr
  // or write would integrate or write the count.
  //
  // The columns carry word 0 from reset and through power-down, because a
  // stored one would charge a floating column to mid-rail. The drivers come
  // on one cycle after read falls and one cycle before power_down rises, to
  // avoid meeting an open read gate and to cover the whole power-down.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      power_down   <= 1'b1;
      gr           <= 1'b0;
      read         <= 1'b0;
      write        <= 1'b0;
      column_drive <= 1'b1;
      busy         <= 1'b0;
    end else begin
      power_down   <= next_phase == IDLE;
      gr           <= next_phase == INTEGRATE;
      read         <= next_phase == READOUT;
      write        <= next_phase == CLEAR_PULSE;
      column_drive <= next_phase == IDLE || next_phase == WAKE
                   || next_phase == CLEAR_SETUP || next_phase == CLEAR_PULSE
                   || next_phase == CLEAR_HOLD || next_phase == DRIVERS_ON;
      busy         <= next_phase != IDLE;
    end

  assign column_word = 8'h00;

  // saturate for the frame
  // It is taken with the request, in power-down and well past the guard,
  // because an edge near gr falling could cut or start the write of a spike
  // still in flight.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)                            saturate <= 1'b0;
    else if (phase == IDLE && frame_request) saturate <= saturate_request;

  // ---------------------------------------------------------------------------
  // Count capture
  // ---------------------------------------------------------------------------
  // The column is sampled on the edge that ends the read, while read is
  // still high at the pixel.
  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      count       <= 8'h00;
      count_valid <= 1'b0;
    end else if (phase == READOUT && timer == '0) begin
      count       <= column_in;
      count_valid <= 1'b1;
    end else if (phase == IDLE && frame_request)
      count_valid <= 1'b0;

endmodule
