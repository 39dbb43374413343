// ==============================================================================
// kaht_ctrl_reset_tb.sv
// Controller outputs known from the first reset on
// ==============================================================================
`timescale 1ns / 1ps
module kaht_ctrl_reset_tb;
  localparam realtime CLOCK_PERIOD = 10us;
  localparam int unsigned TOGGLES = 60;
  localparam realtime DECISION_DELAY = 300ns;

  logic       clk = 1'b0;
  logic       en;
  logic       por_n;
  logic       cmp;
  logic       trip = 1'b0;
  logic [1:0] th = 2'd3;
  logic [5:0] trim;
  logic [1:0] tsd_th;
  logic       cal, half, cmp_clk, done, hot;

  integer     seed = 20261225;
  integer     unknown_outputs = 0;
  integer     samples = 0;
  integer     searches = 0;
  integer     hot_rises = 0;
  bit         reset_seen = 1'b0;

  kaht_ctrl u_ctrl (
      .clk(clk),
      .en(en),
      .por_n(por_n),
      .cmp(cmp),
      .trip(trip),
      .th(th),
      .trim(trim),
      .cal(cal),
      .half(half),
      .cmp_clk(cmp_clk),
      .done(done),
      .hot(hot),
      .tsd_th(tsd_th)
  );

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // ---- comparator -----------------------------------------------------------------------------------------
  // The comparator's SR latch powers up in either state, so cmp is unknown until the first strobe.
  initial cmp = 1'bx;

  always @(posedge cmp_clk) begin
    #(DECISION_DELAY);
    cmp = $random(seed) & 1;
  end

  // ---- thermal-shutdown comparator and setting -----------------------------------------------------------
  // trip changes at random times, since it comes from a continuous comparator.
  initial
    forever begin
      #($unsigned($random(seed)) % 40000 * 1ns);
      trip = $random(seed) & 1;
    end

  // ---- sampling -------------------------------------------------------------------------------------------
  // Each output bit is read just after every clock, en and por_n edge, once the edge has taken effect and both
  // resets have been low: en resets the search, por_n the flag and the setting.
  function automatic int count_unknown(input logic [12:0] outputs);
    int n = 0;
    for (int i = 0; i < 13; i++) if ($isunknown(outputs[i])) n++;
    return n;
  endfunction

  bit search_reset_seen = 1'b0;
  bit power_reset_seen = 1'b0;

  always @(negedge en) search_reset_seen = 1'b1;
  always @(negedge por_n) power_reset_seen = 1'b1;
  always @(search_reset_seen, power_reset_seen) reset_seen = search_reset_seen && power_reset_seen;

  always @(clk or en or por_n)
    fork
      begin
        #1ps;
        if (reset_seen) begin
          samples++;
          unknown_outputs += count_unknown({trim, cal, half, cmp_clk, done, hot, tsd_th});
        end
      end
    join_none

  always @(posedge done) searches++;
  always @(posedge hot) hot_rises++;

  // ---- en -------------------------------------------------------------------------------------------------
  // Edges at random times, exactly on a clock edge, or a picosecond either side of one.
  task automatic wait_edge_or_random();
    case ($unsigned($random(seed)) % 4)
      0: #($unsigned($random(seed)) % 10000 * 1ns);
      1: @(posedge clk);
      2: begin
        @(negedge clk);
        #(CLOCK_PERIOD / 2 - 1ps);
      end
      default: begin
        @(posedge clk);
        #1ps;
      end
    endcase
  endtask

  initial begin
    // A nonblocking en and por_n low at time 0 reach every process already waiting on their edges.
    en <= 1'b0;
    por_n <= 1'b0;
    #(1.6 * CLOCK_PERIOD) por_n = 1'b1;
    #(0.7 * CLOCK_PERIOD) en = 1'b1;
    #(70 * CLOCK_PERIOD);

    for (int i = 0; i < TOGGLES; i++) begin
      en = 1'b0;
      #($unsigned($random(seed)) % 3 * CLOCK_PERIOD);
      wait_edge_or_random();
      en = 1'b1;
      #($unsigned($random(seed)) % 70 * CLOCK_PERIOD);
      wait_edge_or_random();
      th = $random(seed) & 3;

      // a power-on reset every eighth toggle, released at a random time or near a clock edge
      if (i % 8 == 7) begin
        por_n = 1'b0;
        wait_edge_or_random();
        por_n = 1'b1;
      end
    end

    en = 1'b0;
    #(3.7 * CLOCK_PERIOD) en = 1'b1;
    #(70 * CLOCK_PERIOD);

    $display("reset test: %0d samples, %0d searches finished, hot set %0d times", samples, searches, hot_rises);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (samples == 0 || searches < 2 || hot_rises == 0)
      $fatal(1, "reset test: too few samples, finished searches or rises of hot to judge");
    $finish;
  end
endmodule
