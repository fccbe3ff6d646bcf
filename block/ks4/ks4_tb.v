// ks4_tb: every operand pair of the ks4 slice through one DATA and one NULL wave in the four-phase
// order, on the library's Verilog models with their specify delays (iverilog -gspecify).
`timescale 1ns / 1ps

module ks4_tb;
  localparam RAILS = 18;
  localparam LIMIT = 200.0;

  reg [RAILS-1:0] rails;
  reg req, reset_b;
  wire [3:0] a_t, a_f, b_t, b_f;
  wire ci_t, ci_f;
  wire [3:0] s_t, s_f;
  wire co_t, co_f, done;

  ks4 dut (.a_t(a_t), .a_f(a_f), .b_t(b_t), .b_f(b_f), .ci_t(ci_t), .ci_f(ci_f), .req(req),
           .reset_b(reset_b), .s_t(s_t), .s_f(s_f), .co_t(co_t), .co_f(co_f), .done(done));

  wire [4:0] out_t = {co_t, s_t};
  wire [4:0] out_f = {co_f, s_f};
  assign {a_t, a_f, b_t, b_f, ci_t, ci_f} = rails;
  // every DAND2 A and B input of the slice is an operand rail
  wire [15:0] domino = {a_t, a_f, b_t, b_f};

  localparam RESET = 0, DATA = 1, NULL = 2;
  integer phase = RESET;
  integer a, b, c, waves, rail, late;
  reg [4:0] held, held_t;
  reg [31:0] seed;
  reg [RAILS-1:0] target;
  real began, edge_at, latency;
  real longest [0:1];
  integer longest_a [0:1], longest_b [0:1], longest_c [0:1];

  task miss(input [8*80-1:0] what);
    begin
      $display("ks4_tb: miss at a=%0d b=%0d ci=%0d, %0s wave, t=%0t: %0s", a, b, c,
               phase == DATA ? "DATA" : phase == NULL ? "NULL" : "reset", $time, what);
      $fatal(1, "ks4_tb: %0d waves checked before the miss", waves);
    end
  endtask

  // output pairs: never (1, 1); DATA held until the NULL wave, NULL held until the next DATA wave
  integer j;
  always @(out_t or out_f) if (phase != RESET) begin
    for (j = 0; j < 5; j = j + 1) begin
      if (out_t[j] === 1'b1 && out_f[j] === 1'b1)
        miss("an output pair is (1, 1)");
      if (phase == DATA && held[j] && (out_t[j] !== held_t[j] || out_f[j] !== !held_t[j]))
        miss("an output left DATA before the NULL wave");
      if (phase == DATA && !held[j] && (out_t[j] === 1'b1 || out_f[j] === 1'b1)) begin
        held[j] = 1'b1;
        held_t[j] = out_t[j];
      end
      if (phase == NULL && !held[j] && (out_t[j] !== 1'b0 || out_f[j] !== 1'b0))
        miss("an output left NULL before the next DATA wave");
      if (phase == NULL && held[j] && out_t[j] === 1'b0 && out_f[j] === 1'b0)
        held[j] = 1'b0;
      if (phase == NULL && held[j] && (out_t[j] !== held_t[j] || out_f[j] !== !held_t[j]))
        miss("an output changed DATA value in the NULL wave");
    end
  end

  // done rises only on DATA at every output pair, falls only on NULL there and at every domino input
  always @(posedge done) if (phase != RESET) begin
    edge_at = $realtime;
    if (phase != DATA)
      miss("done rose in the NULL wave");
    if ((out_t ^ out_f) !== 5'b11111)
      miss("done rose before every output pair held DATA");
  end

  always @(negedge done) if (phase != RESET) begin
    edge_at = $realtime;
    if (phase != NULL)
      miss("done fell in the DATA wave");
    if ((out_t | out_f) !== 5'b00000)
      miss("done fell before every output pair was NULL");
    if (domino !== 16'b0)
      miss("done fell before every domino data input was NULL");
  end

  // rails move one by one in an order fixed by the seed, and one rail is late by 5 ns
  task drive(input [RAILS-1:0] want, input integer last);
    begin
      target = want;
      for (rail = 0; rail < RAILS; rail = rail + 1) begin
        seed = seed * 1103515245 + 12345;
        if (rail != last && rails[rail] !== target[rail]) begin
          #(0.05 * ((seed >> 16) % 8));
          rails[rail] = target[rail];
        end
      end
      #5.0;
      rails = target;
    end
  endtask

  task wait_done(input value);
    begin
      began = $realtime;
      while (done !== value && $realtime - began < LIMIT)
        #0.1;
      if (done !== value)
        miss(value ? "done did not rise" : "done did not fall");
      // the checks on done's edge run before the wave moves on
      #0.05;

      // from the wave's last rail, the late one, to done
      latency = edge_at - began;
      if (latency > longest[value]) begin
        longest[value] = latency;
        longest_a[value] = a;
        longest_b[value] = b;
        longest_c[value] = c;
      end
    end
  endtask

  reg [3:0] wa, wb;
  reg [4:0] sum;
  initial begin
    seed = 32'd1;
    longest[0] = 0.0;
    longest[1] = 0.0;
    waves = 0;
    a = 0; b = 0; c = 0;
    rails = {RAILS{1'b0}};
    req = 1'b0;
    reset_b = 1'b0;
    held = 5'b0;
    #20 reset_b = 1'b1;
    #20;
    if ((out_t | out_f) !== 5'b00000 || done !== 1'b0)
      miss("outputs or done not NULL after reset");
    phase = NULL;

    for (c = 0; c < 2; c = c + 1)
      for (a = 0; a < 16; a = a + 1)
        for (b = 0; b < 16; b = b + 1) begin
          wa = a;
          wb = b;
          late = waves / 2 % RAILS;

          phase = DATA;
          req = 1'b1;
          #0.5;
          drive({wa, ~wa, wb, ~wb, c[0], !c[0]}, late);
          wait_done(1'b1);
          sum = a + b + c;
          if ({co_t, s_t} !== sum || {co_f, s_f} !== ~sum)
            miss("wrong sum or carry out");
          waves = waves + 1;

          phase = NULL;
          req = 1'b0;
          #0.5;
          drive({RAILS{1'b0}}, late);
          wait_done(1'b0);
          waves = waves + 1;
          #1.0;
        end

    $display("ks4_tb: longest DATA wave %.3f ns after its last rail (a=%0d b=%0d ci=%0d), longest NULL wave %.3f ns (a=%0d b=%0d ci=%0d)",
             longest[1], longest_a[1], longest_b[1], longest_c[1], longest[0], longest_a[0], longest_b[0], longest_c[0]);
    $display("ks4_tb: %0d waves checked (%0d operand pairs), no miss", waves, waves / 2);
    $finish;
  end
endmodule
