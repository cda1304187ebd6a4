// Margin search

module margin_search #(
  // idle cycles after each read, with TM high
  // Each read leaves part of its split stored in the amplifier, and in margin mode that part
  // moves the next read by several codes unless the precharge gets a few cycles to wash it out.
  parameter int IDLE_CYCLES = 8
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic       dout,
  output logic       tm,
  output logic       rd,
  output logic       sign,
  output logic [3:0] mag,
  output logic       done,
  output logic       flipped,
  output logic       flip_sign,
  output logic [3:0] flip_mag
);

  // Codes are held offset by 16 (code -15 is 1, code 0 is 16, code +15 is 31), so that the
  // bisection is a successive approximation with no adder between the flip-flops.
  localparam logic [4:0] TOP    = 5'd31;
  localparam logic [4:0] BOTTOM = 5'd1;
  localparam logic [4:0] MIDDLE = 5'd16;

  logic [4:0] probe;
  logic [4:0] trial;
  logic       bottom_check;
  logic       connect;
  logic [2:0] gap;

  // release reset on clk
  // Reset still clears every output at once, but its release reaches the state two clk rises
  // later, so recovery and removal are timed like any other path.
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      reset_sync <= 2'b00;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // magnitude of an offset code
  function automatic logic [3:0] magnitude(input logic [4:0] offset_code);
    magnitude = offset_code[4] ? offset_code[3:0] : ~offset_code[3:0] + 4'd1;
  endfunction

  // next probe for either read
  logic [4:0] kept_high;
  logic [4:0] kept_low;
  logic [4:0] next_high;
  logic [4:0] next_low;
  logic [3:0] next_high_mag;
  logic [3:0] next_low_mag;

  assign kept_high     = probe & ~trial;
  assign kept_low      = probe;
  assign next_high     = kept_high | (trial >> 1);
  assign next_low      = kept_low | (trial >> 1);
  assign next_high_mag = magnitude(next_high);
  assign next_low_mag  = magnitude(next_low);

  // flip code, one above the highest code that reads 0
  logic [4:0] last_zero;
  logic       last_zero_sign;
  logic [3:0] last_zero_mag;

  assign last_zero      = dout ? kept_high : kept_low;
  assign last_zero_sign = last_zero < 5'd15;
  assign last_zero_mag  = last_zero[4] ? last_zero[3:0] + 4'd1 : ~last_zero[3:0];

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      tm           <= 1'b0;
      rd           <= 1'b0;
      sign         <= 1'b0;
      mag          <= 4'd0;
      done         <= 1'b0;
      flipped      <= 1'b0;
      flip_sign    <= 1'b0;
      flip_mag     <= 4'd0;
      probe        <= 5'd0;
      trial        <= 5'd0;
      bottom_check <= 1'b0;
      connect      <= 1'b0;
      gap          <= 3'd0;
    end else if (!tm) begin
      // connect the banks for one idle cycle, then the top end check
      // The banks float while TM is low, so the precharge gets a whole cycle to restore
      // the charge that they share with the bitlines before the first read.
      if (start) begin
        tm           <= 1'b1;
        rd           <= 1'b0;
        connect      <= 1'b1;
        sign         <= 1'b0;
        mag          <= magnitude(TOP);
        done         <= 1'b0;
        flipped      <= 1'b0;
        flip_sign    <= 1'b0;
        flip_mag     <= 4'd0;
        probe        <= TOP;
        trial        <= 5'd0;
        bottom_check <= 1'b0;
      end
    end else if (connect) begin
      rd      <= 1'b1;
      connect <= 1'b0;
    end else if (rd) begin
      // idle cycles after each read
      rd  <= 1'b0;
      gap <= 3'(IDLE_CYCLES - 1);
    end else if (gap != 3'd0) begin
      gap <= gap - 3'd1;
    end else if (trial == 5'd0 && !bottom_check) begin
      // top end: no flip if +15 reads 0
      if (!dout) begin
        tm       <= 1'b0;
        sign     <= 1'b0;
        mag      <= 4'd0;
        done     <= 1'b1;
        flip_mag <= magnitude(TOP);
      end else begin
        rd           <= 1'b1;
        sign         <= 1'b1;
        mag          <= magnitude(BOTTOM);
        probe        <= BOTTOM;
        bottom_check <= 1'b1;
      end
    end else if (bottom_check) begin
      // bottom end: no flip if -15 reads 1
      if (dout) begin
        tm        <= 1'b0;
        sign      <= 1'b0;
        mag       <= 4'd0;
        done      <= 1'b1;
        flip_sign <= 1'b1;
        flip_mag  <= magnitude(BOTTOM);
      end else begin
        rd           <= 1'b1;
        sign         <= 1'b0;
        mag          <= magnitude(MIDDLE);
        probe        <= MIDDLE;
        trial        <= MIDDLE;
        bottom_check <= 1'b0;
      end
    end else if (!trial[0]) begin
      // bisect: a 1 clears the trial bit, then the next bit is tried
      rd    <= 1'b1;
      sign  <= dout ? !next_high[4] : !next_low[4];
      mag   <= dout ? next_high_mag : next_low_mag;
      probe <= dout ? next_high : next_low;
      trial <= trial >> 1;
    end else begin
      // last read: report the flip, or none where the last read repeated an end
      tm       <= 1'b0;
      sign     <= 1'b0;
      mag      <= 4'd0;
      done     <= 1'b1;
      trial    <= 5'd0;
      if (last_zero == 5'd31) begin
        flip_mag <= magnitude(TOP);
      end else if (last_zero == 5'd0) begin
        flip_sign <= 1'b1;
        flip_mag  <= magnitude(BOTTOM);
      end else begin
        flipped   <= 1'b1;
        flip_sign <= last_zero_sign;
        flip_mag  <= last_zero_mag;
      end
    end
  end

endmodule
