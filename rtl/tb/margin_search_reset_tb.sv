// Margin search reset test

`timescale 1ns / 1ps

module margin_search_reset_tb;

  logic clk = 1'b0;
  always #2.5 clk = ~clk;

  logic       rst_n = 1'bx;
  logic       start = 1'bx;
  logic       dout = 1'bx;
  logic       tm;
  logic       rd;
  logic       sign;
  logic [3:0] mag;
  logic       done;
  logic       flipped;
  logic       flip_sign;
  logic [3:0] flip_mag;

  margin_search dut (
    .clk(clk), .rst_n(rst_n), .start(start), .dout(dout),
    .tm(tm), .rd(rd), .sign(sign), .mag(mag),
    .done(done), .flipped(flipped), .flip_sign(flip_sign), .flip_mag(flip_mag)
  );

  localparam integer OUTPUTS = 8;
  localparam integer CYCLES_AFTER_RELEASE = 200;

  logic   checking = 1'b0;
  logic   unknown [0:OUTPUTS-1];
  integer unknown_outputs = 0;
  integer checks = 0;
  integer index;
  integer cycle;
  integer starts = 0;
  integer completions = 0;
  logic [15:0] pattern = 16'hace1;

  // flag an output that is x or z, once for each output
  task automatic look(input integer which, input string name, input logic value_unknown);
    if (value_unknown && !unknown[which]) begin
      unknown[which] = 1'b1;
      unknown_outputs = unknown_outputs + 1;
      $display("FAIL reset: %0s is unknown at t = %0.2f ns", name, $realtime);
    end
  endtask

  // test every output; Icarus 13 gives $isunknown({a, b}) = 1 for two known bits, so use reductions
  task automatic check_outputs;
    checks = checks + 1;
    look(0, "tm", (^tm) === 1'bx);
    look(1, "rd", (^rd) === 1'bx);
    look(2, "sign", (^sign) === 1'bx);
    look(3, "mag", (^mag) === 1'bx);
    look(4, "done", (^done) === 1'bx);
    look(5, "flipped", (^flipped) === 1'bx);
    look(6, "flip_sign", (^flip_sign) === 1'bx);
    look(7, "flip_mag", (^flip_mag) === 1'bx);
  endtask

  always @(clk or tm or rd or sign or mag or done or flipped or flip_sign or flip_mag)
    if (checking)
      #0 check_outputs();

  // known inputs after release: a start every 20 cycles and a pseudo-random DOUT that moves like the column's
  always @(posedge clk)
    if (rst_n === 1'b1) begin
      pattern <= {pattern[14:0], pattern[15] ^ pattern[13] ^ pattern[12] ^ pattern[10]};
      dout <= #3.5 pattern[0];
    end

  initial begin
    for (index = 0; index < OUTPUTS; index = index + 1)
      unknown[index] = 1'b0;

    // reset asserted mid-cycle with the clock running and the inputs unknown
    $display("logic: reset asserted with start, dout and rst_n unknown until then");
    #7.3 rst_n = 1'b0;
    #0.2 checking = 1'b1;
    check_outputs();
    repeat (4) @(posedge clk);

    // release with known inputs
    #1 start = 1'b0;
    dout = 1'b0;
    @(posedge clk);
    #2 rst_n = 1'b1;
    $display("logic: reset released, %0d cycles with known inputs", CYCLES_AFTER_RELEASE);
    for (cycle = 1; cycle <= CYCLES_AFTER_RELEASE; cycle = cycle + 1) begin
      @(posedge clk);
      #1 start = (cycle % 20 == 0);
      if (start)
        starts = starts + 1;
      if (done === 1'b1 && cycle % 20 == 19)
        completions = completions + 1;
    end
    check_outputs();

    $display("logic: %0d output checks, %0d starts, %0d searches done", checks, starts, completions);
    if (completions == 0)
      $fatal(1, "logic: no search completed after release, so the test did not exercise the search");
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
