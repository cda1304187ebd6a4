// Margin search testbench

`timescale 1ns / 1ps

module margin_search_tb;

  // 200 MHz search clock, the inverse of the column's CLK
  logic clk = 1'b0;
  always #2.5 clk = ~clk;

  logic       rst_n;
  logic       start = 1'b0;
  logic       dout;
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

  column_model column (
    .column_clock(~clk), .rd(rd), .tm(tm), .sign(sign), .mag(mag), .dout(dout)
  );

  // settings from the run script
  real    offset_sigma_mv;
  real    noise_sigma_mv;
  integer seed;
  integer columns;
  integer record;
  integer noise_uv;
  integer tolerance;
  integer case_noise_uv = 0;

  integer failures = 0;
  integer exact = 0;
  integer moved = 0;
  integer beyond_one = 0;
  integer histogram_found [0:31];
  integer histogram_true [0:31];

  // report a failure
  task automatic fail(input string where, input string what);
    failures = failures + 1;
    $display("FAIL %s: %s (t = %0.1f ns)", where, what, $realtime);
  endtask

  // position of the flip: the flip code, +16 when +15 reads 0, -15 when -15 reads 1
  function automatic integer true_position(input integer offset_uv);
    integer c;
    true_position = 16;
    for (c = 15; c >= -15; c = c - 1)
      if (2000 * c - offset_uv > 0)
        true_position = c;
  endfunction

  function automatic string position_text(input integer position);
    if (position == 99)
      position_text = "not valid";
    else if (position == 16)
      position_text = "none (+15 reads 0)";
    else if (position == -15)
      position_text = "none (-15 reads 1)";
    else
      position_text = $sformatf("%0s%0d", position > 0 ? "+" : "", position);
  endfunction

  function automatic string position_label(input integer position);
    if (position == 16)
      position_label = "none high";
    else if (position == -15)
      position_label = "none low";
    else
      position_label = $sformatf("%0d", position);
  endfunction

  // protocol monitors
  logic    armed = 1'b0;
  realtime last_rise = -1.0;
  realtime last_reset = -1.0;
  logic    read_before = 1'b0;
  integer  idle_run = 0;

  always @(posedge clk) last_rise = $realtime;
  always @(negedge rst_n) last_reset = $realtime;

  always @(tm or rd or sign or mag or done or flipped or flip_sign or flip_mag)
    if (armed && $realtime != last_rise && $realtime != last_reset)
      fail("protocol", "an output changed away from a clk rise");

  always @(posedge clk) begin
    #0.5;
    if (armed && rst_n === 1'b1) begin
      if (rd && !tm)
        fail("protocol", "rd high with tm low");
      if (read_before && (rd || !tm))
        fail("protocol", "a read not followed by an idle cycle with tm high");
      if (idle_run >= dut.IDLE_CYCLES && tm && !rd)
        fail("protocol", "more idle cycles in a row than the search waits after a read");
      if (done && (tm || rd))
        fail("protocol", "tm or rd high with done");
      if (sign && mag == 4'd0)
        fail("protocol", "code -0 presented");
    end
    read_before = rst_n && rd;
    idle_run = (rst_n && tm && !rd) ? idle_run + 1 : 0;
  end

  // run one search on a column and check it
  task automatic run_column(input string name, input integer offset_uv, input integer second_start,
                            input logic verbose, output integer position);
    integer cycles;
    integer expected;
    integer code;
    integer held;
    logic   result_flipped;
    logic   result_sign;
    logic [3:0] result_mag;

    column.clear();
    column.offset_uv = offset_uv;
    column.noise_sigma_uv = case_noise_uv;

    // pulse start
    @(posedge clk);
    #1 start = 1'b1;
    @(posedge clk);
    #1 start = 1'b0;
    if (!(tm && !rd && !sign && mag == 4'd15 && !done))
      fail(name, "the first access is not code +15 with tm high and rd low");

    // wait for done, counted in clk cycles
    cycles = 0;
    while (!done && cycles < 80) begin
      if (cycles == second_start)
        start = 1'b1;
      @(posedge clk);
      #1 start = 1'b0;
      cycles = cycles + 1;
    end

    position = 99;
    if (!done) begin
      fail(name, "no done within 80 cycles");
    end else begin
      code = flip_sign ? -flip_mag : flip_mag;
      if (flipped)
        position = code;
      else if (code == 15)
        position = 16;
      else if (code == -15)
        position = -15;
      else
        fail(name, $sformatf("flipped low with flip code %0d", code));

      if (flip_sign && flip_mag == 4'd0)
        fail(name, "flip code -0");
      if (flipped && (code < -14 || code > 15))
        fail(name, $sformatf("flip code %0d outside -14..+15", code));
      if (cycles != (1 + dut.IDLE_CYCLES) * column.reads + 1)
        fail(name, $sformatf("done after %0d cycles and %0d reads", cycles, column.reads));

      // the result must follow from the reads that the column made
      if (column.reads != 1 && column.reads != 2 && column.reads != 7)
        fail(name, $sformatf("%0d reads, not 1, 2 or 7", column.reads));
      if (column.first_code != 15)
        fail(name, $sformatf("first read at code %0d", column.first_code));
      if (column.reads >= 2 && column.second_code != -15)
        fail(name, $sformatf("second read at code %0d", column.second_code));
      if (column.bad_inputs != 0)
        fail(name, $sformatf("%0d reads with unknown inputs or code -0", column.bad_inputs));
      if (position == 16 && column.seen(15) != 0)
        fail(name, "no flip reported but +15 did not read 0");
      if (position == -15 && column.seen(-15) != 1)
        fail(name, "no flip reported but -15 did not read 1");
      if (position >= -14 && position <= 15 && (column.seen(position) != 1 || column.seen(position - 1) != 0))
        fail(name, $sformatf("flip at %0d, but the column read %0d there and %0d one code below",
                             position, column.seen(position), column.seen(position - 1)));

      // known answer, or one code from it where noise changed a read
      expected = true_position(offset_uv);
      if (column.noisy_reads == 0) begin
        exact = exact + 1;
        if (position != expected)
          fail(name, $sformatf("flip %0s, expected %0s", position_text(position), position_text(expected)));
      end else begin
        moved = moved + 1;
        if (position - expected > tolerance || expected - position > tolerance)
          fail(name, $sformatf("flip %0s, expected %0s within %0d codes (%0d reads changed by noise)",
                               position_text(position), position_text(expected), tolerance, column.noisy_reads));
      end
      if (position - expected > 1 || expected - position > 1)
        beyond_one = beyond_one + 1;
      if (position != 99) begin
        histogram_found[position + 15] = histogram_found[position + 15] + 1;
        histogram_true[expected + 15] = histogram_true[expected + 15] + 1;
      end

      if (verbose)
        $display("logic: %0s, offset %0.3f mV, flip %0s (expected %0s), reads %0d, changed by noise %0d, done after %0d cycles",
                 name, offset_uv / 1000.0, position_text(position), position_text(expected),
                 column.reads, column.noisy_reads, cycles);

      // the result holds until the next start
      result_flipped = flipped;
      result_sign = flip_sign;
      result_mag = flip_mag;
      for (held = 0; held < 3; held = held + 1) begin
        @(posedge clk);
        #1;
        if (!done || tm || rd || flipped != result_flipped || flip_sign != result_sign || flip_mag != result_mag)
          fail(name, "result not held after done");
      end
    end
  endtask

  integer position;
  integer index;
  integer offset_uv;
  integer offset_seed;
  integer repeat_index;
  integer flips_found;
  integer repeated_ends;

  initial begin
    // settings
    if (!$value$plusargs("offset_sigma_mv=%f", offset_sigma_mv) ||
        !$value$plusargs("noise_sigma_mv=%f", noise_sigma_mv) ||
        !$value$plusargs("seed=%d", seed) ||
        !$value$plusargs("columns=%d", columns)) begin
      $display("logic: the bench needs +offset_sigma_mv, +noise_sigma_mv, +seed and +columns");
      $fatal(1);
    end
    record = $test$plusargs("record");
    noise_uv = $rtoi(noise_sigma_mv * 1000.0);
    // A read changes with noise only within about 3 sigma of the flip point, so a search
    // under noise may end that many codes beyond the one-code band.
    tolerance = 1 + 3 * noise_uv / 2000;
    offset_seed = seed;
    column.noise_seed = seed + 1;
    column.delay_seed = seed + 2;
    for (index = 0; index < 32; index = index + 1) begin
      histogram_found[index] = 0;
      histogram_true[index] = 0;
    end
    $display("logic: offset sigma %0.3f mV, read noise %0.3f mV rms, seed %0d, %0d random columns, %0d codes allowed under noise",
             offset_sigma_mv, noise_sigma_mv, seed, columns, tolerance);

    // reset
    #0.3 rst_n = 1'b0;
    armed = 1'b1;
    repeat (2) @(posedge clk);
    #1 rst_n = 1'b1;
    repeat (2) @(posedge clk);

    if (!record) begin
      // ends of the range and beyond, without noise, so each has one right answer
      case_noise_uv = 0;
      run_column("flip at +15", 29000, 0, 1'b1, position);
      run_column("flip at -14", -29000, 0, 1'b1, position);
      run_column("beyond +15", 35000, 0, 1'b1, position);
      run_column("beyond -15", -35000, 0, 1'b1, position);
      run_column("zero offset", 0, 0, 1'b1, position);

      // ends under noise, where the last read repeats an end check
      case_noise_uv = noise_uv;
      for (index = 0; index < 2; index = index + 1) begin
        flips_found = 0;
        repeated_ends = 0;
        for (repeat_index = 1; repeat_index <= 20; repeat_index = repeat_index + 1) begin
          run_column($sformatf("%0s end under noise, search %0d", index ? "bottom" : "top", repeat_index),
                     index ? -30000 : 30000, 0, 1'b0, position);
          if (position != 16 && position != -15)
            flips_found = flips_found + 1;
          else if (column.reads == 7)
            repeated_ends = repeated_ends + 1;
        end
        $display("logic: 20 searches at %0s mV, %0d report a flip, %0d report none after the end read again",
                 index ? "-30" : "+30", flips_found, repeated_ends);
      end

      // a start while busy is ignored
      case_noise_uv = 0;
      run_column("start while busy", 5000, 4, 1'b1, position);

      // reset in the middle of a search
      column.clear();
      column.offset_uv = -9000;
      @(posedge clk);
      #1 start = 1'b1;
      @(posedge clk);
      #1 start = 1'b0;
      repeat (5) @(posedge clk);
      #1.3 rst_n = 1'b0;
      #0.1;
      if ({tm, rd, sign, mag, done, flipped, flip_sign, flip_mag} !== 13'd0)
        fail("reset in a search", "outputs not cleared at once by reset");
      repeat (2) @(posedge clk);
      #1;
      if ({tm, rd, sign, mag, done, flipped, flip_sign, flip_mag} !== 13'd0)
        fail("reset in a search", "outputs not held at 0 in reset");
      rst_n = 1'b1;
      repeat (2) @(posedge clk);
      #1;
      if ({tm, rd, sign, mag, done, flipped, flip_sign, flip_mag} !== 13'd0)
        fail("reset in a search", "outputs moved after release without start");
      run_column("search after reset", 7000, 0, 1'b1, position);
    end

    // random columns
    case_noise_uv = noise_uv;
    exact = 0;
    moved = 0;
    beyond_one = 0;
    for (index = 0; index < 32; index = index + 1) begin
      histogram_found[index] = 0;
      histogram_true[index] = 0;
    end
    for (index = 1; index <= columns; index = index + 1) begin
      offset_uv = $dist_normal(offset_seed, 0, $rtoi(offset_sigma_mv * 1000.0));
      run_column($sformatf("column %0d", index), offset_uv, 0, 1'b0, position);
      if (index % (record ? 1000 : 50) == 0)
        $display("logic: %0d of %0d random columns, %0d failures so far", index, columns, failures);
    end
    $display("logic: random columns: %0d with no read changed by noise (exact check), %0d with reads changed by noise (checked within the allowance), %0d more than one code from the true flip code",
             exact, moved, beyond_one);

    // flip codes found against true ones
    if (record) begin
      $display("flip code    found     true");
      for (index = 0; index < 32; index = index + 1)
        if (histogram_found[index] != 0 || histogram_true[index] != 0)
          $display("%-10s %7d  %7d", position_label(index - 15), histogram_found[index], histogram_true[index]);
      $display("columns = %0d", columns);
      $display("beyond_one_code = %0d", beyond_one);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
