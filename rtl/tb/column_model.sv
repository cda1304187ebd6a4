// Behavioural column in margin mode

`timescale 1ns / 1ps

module column_model (
  input  logic       column_clock,
  input  logic       rd,
  input  logic       tm,
  input  logic       sign,
  input  logic [3:0] mag,
  output logic       dout
);

  // column under test, set by the testbench
  integer offset_uv = 0;
  integer noise_sigma_uv = 0;
  integer noise_seed = 1;
  integer delay_seed = 2;

  // record of the current search
  integer reads;
  integer noisy_reads;
  integer bad_inputs;
  integer first_code;
  integer second_code;
  integer outcome [0:30];

  integer code;
  integer noise;
  integer delay_ps;
  integer index;
  logic   clean;
  logic   value;

  initial dout = 1'bx;

  task automatic clear;
    reads       = 0;
    noisy_reads = 0;
    bad_inputs  = 0;
    first_code  = 99;
    second_code = 99;
    for (index = 0; index <= 30; index = index + 1)
      outcome[index] = -1;
  endtask

  initial clear;

  // outcome of code c as seen by the search, -1 when not read
  function automatic integer seen(input integer c);
    seen = (c < -15 || c > 15) ? -1 : outcome[c + 15];
  endfunction

  always @(posedge column_clock) begin
    // Icarus 13 gives $isunknown({a, b}) = 1 for two known bits, so test with a reduction
    if ((^{rd, tm}) === 1'bx || (rd && tm && (^{sign, mag}) === 1'bx)) begin
      bad_inputs = bad_inputs + 1;
    end else if (rd && tm) begin
      // a negative zero is a protocol error
      if (sign && mag == 4'd0)
        bad_inputs = bad_inputs + 1;
      code = sign ? -mag : mag;

      noise = $dist_normal(noise_seed, 0, noise_sigma_uv);
      clean = (2000 * code - offset_uv > 0);
      value = (2000 * code - offset_uv + noise > 0);
      if (value != clean)
        noisy_reads = noisy_reads + 1;

      reads = reads + 1;
      if (reads == 1)
        first_code = code;
      if (reads == 2)
        second_code = code;
      outcome[code + 15] = value;

      // DOUT follows LAT, 1.0 to 2.0 ns after the CLK rise
      delay_ps = $dist_uniform(delay_seed, 1000, 2000);
      dout <= #(delay_ps / 1000.0) value;
    end
  end

endmodule
