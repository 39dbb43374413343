// ==============================================================================
// kaht_ctrl_por_tb.sv
// Controller with en tied high from power-up, reset by por_n alone
// ==============================================================================
// The datasheet lets en rise with the supply, so en is high before the first clock edge and never falls; only
// the chip's power-on reset por_n is low, for 20 us from power-up. 65 controllers run side by side: one from
// Icarus's unknown power-up state, and 64 from a power-up state set at time 0 (every value of enable_sync with
// every value of the 3-bit state and both values of done; the other registers unknown). Each must show known
// outputs from the fall of por_n on and run one whole search after its release, to the comparator's code.
`timescale 1ns / 1ps
module kaht_ctrl_por_tb;
  localparam realtime CLOCK_PERIOD = 10us;
  localparam realtime POR_LOW = 20us;
  localparam int unsigned RUN_CYCLES = 100;
  localparam realtime DECISION_DELAY = 300ns;
  localparam int unsigned CASES = 65;  // case 64 starts unknown; case k < 64 from the state set below
  localparam logic [5:0] TARGET = 6'd39;  // the comparator keeps a trial bit while the code is at or below it
  // done rises on the 56th clock edge after en rises (datasheet section 4.2), and here after por_n's release,
  // which falls between two edges: 55.5 cycles. The window allows half a cycle either side.
  localparam real DONE_MIN_CYCLES = 55.0;
  localparam real DONE_MAX_CYCLES = 56.0;

  logic clk = 1'b0;
  logic en;
  logic por_n;
  logic trip = 1'b0;
  logic [1:0] th = 2'd3;
  realtime t_release = 0;
  bit released = 1'b0;
  bit por_fell = 1'b0;

  always #(CLOCK_PERIOD / 2) clk = ~clk;

  // A nonblocking en and por_n at time 0 reach every process already waiting on their edges.
  initial begin
    en <= 1'b1;
    por_n <= 1'b0;
    #(POR_LOW);
    por_n = 1'b1;
    t_release = $realtime;
    released = 1'b1;
    #(RUN_CYCLES * CLOCK_PERIOD);
    report();
    $finish;
  end

  always @(negedge por_n) por_fell = 1'b1;

  // ---- one controller per case ----------------------------------------------------------------------------
  integer unknown[CASES];
  integer strobes[CASES];
  integer done_rises[CASES];
  integer bad_done[CASES];
  realtime t_done[CASES];
  logic [5:0] final_code[CASES];

  for (genvar k = 0; k < CASES; k++) begin : g_case
    logic [5:0] trim;
    logic [1:0] tsd_th;
    logic cal, half, cmp_clk, done, hot;
    logic cmp;

    // every port on the signal of its own name: the shared inputs above, this case's outputs here
    kaht_ctrl u_ctrl (.*);

    // the power-up state: enable_sync = k[5:4], state = k[3:1], done = k[0]
    if (k < 64) begin : g_state
      // $deposit, since the state's type is the controller's own enum
      initial begin
        $deposit(u_ctrl.enable_sync, 2'(k >> 4));
        $deposit(u_ctrl.state, 3'((k >> 1) & 7));
        $deposit(u_ctrl.done, 1'(k & 1));
      end
    end

    // The comparator's SR latch powers up in either state, so cmp is unknown until the first strobe.
    initial cmp = 1'bx;
    always @(posedge cmp_clk) begin
      if (released) strobes[k]++;
      #(DECISION_DELAY);
      cmp = trim <= TARGET;
    end

    // Each output bit is read just after every clock and por_n edge, once the edge has taken effect, from the
    // first fall of por_n on.
    always @(clk or por_n)
      fork
        begin
          #1ps;
          if (por_fell) unknown[k] += $countbits({trim, cal, half, cmp_clk, done, hot, tsd_th}, 1'bx, 1'bz);
        end
      join_none

    // done may rise only after por_n's release, with the inputs released and the half step off. A rise that
    // the power-up state itself makes at time 0 comes before por_n falls and is not counted.
    always @(posedge done) begin
      bit counted;
      counted = por_fell;
      #1ps;
      if (counted) done_rises[k]++;
      t_done[k] = $realtime;
      if (counted && (!released || cal !== 1'b0 || half !== 1'b0)) bad_done[k]++;
    end

    // the code on trim at the end of the run
    initial begin
      unknown[k] = 0;
      strobes[k] = 0;
      done_rises[k] = 0;
      bad_done[k] = 0;
      t_done[k] = 0;
      #(POR_LOW + RUN_CYCLES * CLOCK_PERIOD - 1ns);
      final_code[k] = trim;
    end
  end

  // ---- verdict --------------------------------------------------------------------------------------------
  // A case fails unless it has no unknown output, six strobes after the release, one rise of done inside the
  // window, with the inputs released and the half step off, and the comparator's code on trim at the end.
  task automatic report();
    integer failures = 0;
    integer unknown_outputs = 0;
    for (int k = 0; k < CASES; k++) begin
      real cycles = done_rises[k] == 1 ? (t_done[k] - t_release) / CLOCK_PERIOD : -1.0;
      bit fail = unknown[k] != 0 || strobes[k] != 6 || done_rises[k] != 1 || bad_done[k] != 0
          || cycles < DONE_MIN_CYCLES || cycles > DONE_MAX_CYCLES || final_code[k] !== TARGET;
      unknown_outputs += unknown[k];
      if (fail) begin
        failures++;
        $display("case %0d: unknown bits %0d, strobes %0d, done rose %0d times (%0d too early or with cal or half high), done at %.1f cycles, code %b",
                 k, unknown[k], strobes[k], done_rises[k], bad_done[k], cycles, final_code[k]);
      end
    end
    $display("por_cases = %0d", CASES);
    $display("por_failures = %0d", failures);
    $display("por_unknown_outputs = %0d", unknown_outputs);
  endtask
endmodule
