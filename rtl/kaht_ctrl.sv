// ==============================================================================
// kaht_ctrl.sv
// Offset search over the 6-bit trim, thermal-shutdown flag
// ==============================================================================
`timescale 1ns / 1ps
module kaht_ctrl (
    input  logic       clk,
    input  logic       en,       // low resets the search at once, released on the clock
    input  logic       por_n,    // chip's power-on reset: low resets the search and clears hot and tsd_th
    input  logic       cmp,      // comparator: 1 when outp > outn
    input  logic       trip,     // kaht_tsd, asynchronous: 1 when the die is above its threshold
    input  logic [1:0] th,       // shutdown setting: 95, 105, 115, 125 C
    output logic [5:0] trim,     // trim code to the DAC (b5 .. b0)
    output logic       cal,      // 1: amplifier inputs shorted to one emitter
    output logic       half,     // 1: half-step cell on
    output logic       cmp_clk,  // comparator clock: high evaluates
    output logic       done,     // 1: calibration finished, inputs released and settled
    output logic       hot,      // 1: die above the setting; also kaht_tsd's hysteresis tap
    output logic [1:0] tsd_th    // th registered, to kaht_tsd
);
  localparam int unsigned WAIT_CYCLES = 16;
  localparam int unsigned SETTLE_CYCLES = 4;
  localparam int unsigned HALF_CYCLES = 4;
  localparam int unsigned RELEASE_CYCLES = 4;

  typedef enum logic [2:0] {
    S_WAIT,
    S_SETTLE,
    S_STROBE,
    S_HALF,
    S_RELEASE,
    S_DONE
  } state_t;

  // A higher code moves the output down, so cmp = 1 (still positive) keeps the bit on trial.
  state_t     state;
  logic [4:0] count;  // cycles spent in the present state
  logic [2:0] index;  // the bit on trial
  logic [1:0] enable_sync;
  logic       search_rst_n;
  logic       run;

  // en and por_n are asynchronous. Either low resets the state machine at once, and it leaves reset on the
  // second clock edge after both are high, so that a release near an edge cannot leave it half reset. por_n
  // holds the search while the supply comes up, also with en tied high from power-up.
  assign search_rst_n = en & por_n;

  always_ff @(posedge clk or negedge search_rst_n) begin
    if (!search_rst_n) enable_sync <= 2'b00;
    else enable_sync <= {enable_sync[0], 1'b1};
  end

  assign run = enable_sync[1];

  always_ff @(posedge clk or negedge run) begin
    if (!run) begin
      state   <= S_WAIT;
      count   <= '0;
      index   <= 3'd5;
      trim    <= 6'b100000;
      cal     <= 1'b1;
      half    <= 1'b1;
      cmp_clk <= 1'b0;
      done    <= 1'b0;
    end else begin
      count <= count + 5'd1;
      unique case (state)
        S_WAIT:
        if (count == 5'(WAIT_CYCLES - 1)) begin
          state <= S_SETTLE;
          count <= '0;
        end
        S_SETTLE:
        if (count == 5'(SETTLE_CYCLES - 1)) begin
          state   <= S_STROBE;
          cmp_clk <= 1'b1;
        end
        S_STROBE: begin
          cmp_clk <= 1'b0;
          count   <= '0;
          if (!cmp) trim[index] <= 1'b0;
          if (index == 3'd0) begin
            state <= S_HALF;
            half  <= 1'b0;
          end else begin
            state <= S_SETTLE;
            index <= index - 3'd1;
            trim[index-3'd1] <= 1'b1;
          end
        end
        S_HALF:
        if (count == 5'(HALF_CYCLES - 1)) begin
          state <= S_RELEASE;
          count <= '0;
          cal   <= 1'b0;
        end
        S_RELEASE:
        if (count == 5'(RELEASE_CYCLES - 1)) begin
          state <= S_DONE;
          done  <= 1'b1;
        end
        S_DONE: count <= count;
        default: state <= S_WAIT;
      endcase
    end
  end

  // ---- thermal shutdown -----------------------------------------------------------------------------------
  logic [1:0] trip_sync;
  logic [1:0] done_delay;

  always_ff @(posedge clk or negedge run) begin
    if (!run) done_delay <= 2'b00;
    else done_delay <= {done_delay[0], done};
  end

  // en does not reset hot, because a later calibration shorts the amplifier's inputs, which read cold, and a die
  // inside the hysteresis band must resume at the release level. hot follows trip_sync from the third edge
  // after done rises, the first at which trip_sync[1] holds a sample taken after done.
  // tsd_th is reset to the lowest setting, so that kaht_tsd never compares against an unknown tap, and a part
  // whose setting is not loaded yet errs towards shutting down.
  // por_n needs no release synchroniser, because at its release these registers load their reset values, a
  // synchroniser's first stage, or th, which a release too close to the edge only loads one cycle later.
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n) begin
      trip_sync <= 2'b00;
      tsd_th    <= 2'b00;
      hot       <= 1'b0;
    end else begin
      trip_sync <= {trip_sync[0], trip};
      tsd_th    <= th;
      if (done_delay[1]) hot <= trip_sync[1];
    end
  end
endmodule
