// Self-checking bench of trim_search around the macro model
`timescale 1ns / 1ps

module trim_search_tb;

  localparam real PERIOD_NS = 5.0;
  localparam int SWEEP_CYCLES = 400;
  localparam int SEARCHES = 64;

  logic        CLK = 1'b0;
  logic        RESET;
  logic        START;
  logic        DONE;
  logic [2:0]  CODE;
  logic [7:0]  PASSING;
  logic        FAIL;
  logic        CLIPPED;
  logic        SRCH;
  logic        WRITE;
  logic [3:0]  A;
  logic [15:0] D;
  logic [15:0] M;
  logic [2:0]  TRIM;
  logic        EARLY;
  logic [15:0] MATCH;
  logic [8:0]  window;

  trim_search dut (.*);

  globalsearch_model macro (.CLK, .SRCH, .WRITE, .READ(1'b0), .A, .D, .M, .TRIM, .EARLY, .MATCH, .window);

  always #(PERIOD_NS / 2) CLK = !CLK;

  // fills and keys from the case files, row 0 first
  logic [15:0] fills [2][16];
  logic [15:0] keys [2];

  int failures = 0;

  // the first failures are printed, every one is counted
  localparam int PRINTED = 40;

  task automatic fail(input string text);
    failures++;
    if (failures <= PRINTED)
      $display("FAIL at %0t ps: %s", $time, text);
  endtask

  // outputs, and every output bit that was ever unknown after the first reset
  wire [51:0] outputs = {DONE, CODE, PASSING, FAIL, CLIPPED, SRCH, WRITE, A, D, M, TRIM, EARLY};
  logic [51:0] unknown_bits = '0;
  logic watching = 1'b0;

  always @(negedge CLK)
    if (watching)
      for (int bit_index = 0; bit_index < 52; bit_index++)
        if ($isunknown(outputs[bit_index]))
          unknown_bits[bit_index] = 1'b1;

  // what the macro takes at each edge of a sweep
  logic sweeping = 1'b0;
  int searched [2][8][2][2];
  int searches;

  function automatic int stored_fill();
    bit same;
    stored_fill = -1;
    for (int fill = 0; fill < 2; fill++) begin
      same = 1;
      for (int row = 0; row < 16; row++)
        if (macro.data[row] !== fills[fill][row] || macro.mask[row] !== 16'h0)
          same = 0;
      if (same)
        stored_fill = fill;
    end
  endfunction

  int operations;
  int fill, key_index;

  // Icarus 13 takes $isunknown of a concatenation as 1, hence the reduction XOR.
  always @(posedge CLK) begin
    if (SRCH === 1'b1 || WRITE === 1'b1)
      operations++;
    if (sweeping) begin
      if ((^{SRCH, WRITE}) === 1'bx)
        fail("unknown SRCH or WRITE at a clock edge");
      else if (SRCH && WRITE)
        fail("SRCH and WRITE together");
      else if (WRITE && (^{A, D, M}) === 1'bx)
        fail($sformatf("unknown address or data in a write: A %b D %b M %b", A, D, M));
      else if (SRCH) begin
        fill = stored_fill();
        key_index = D === keys[0] ? 0 : D === keys[1] ? 1 : -1;
        searches++;
        if ((^{TRIM, EARLY}) === 1'bx)
          fail("unknown TRIM or EARLY in a search");
        else if (fill < 0)
          fail("search while the macro holds neither window fill");
        else if (key_index < 0 || M !== 16'h0)
          fail($sformatf("search with a key that is no fill key: D %b M %b", D, M));
        else
          searched[fill][TRIM][EARLY][key_index]++;
      end
    end
  end

  task automatic clear_counts();
    searches = 0;
    for (int fill = 0; fill < 2; fill++)
      for (int code = 0; code < 8; code++)
        for (int early = 0; early < 2; early++)
          for (int key_index = 0; key_index < 2; key_index++)
            searched[fill][code][early][key_index] = 0;
  endtask

  task automatic check_idle_outputs(input string when);
    if (SRCH !== 1'b0 || WRITE !== 1'b0)
      fail($sformatf("%0s: SRCH %b WRITE %b, not idle", when, SRCH, WRITE));
    if (EARLY !== 1'b0)
      fail($sformatf("%0s: EARLY %b", when, EARLY));
  endtask

  task automatic check_reset_values(input string when);
    check_idle_outputs(when);
    if (DONE !== 1'b0 || FAIL !== 1'b0 || CLIPPED !== 1'b0 || PASSING !== 8'h00)
      fail($sformatf("%0s: DONE %b FAIL %b CLIPPED %b PASSING %b", when, DONE, FAIL, CLIPPED, PASSING));
    if (CODE !== 3'b100 || TRIM !== 3'b100)
      fail($sformatf("%0s: CODE %b TRIM %b, not the default code", when, CODE, TRIM));
  endtask

  // one sweep: START for a cycle, then wait for DONE
  task automatic sweep(output bit finished);
    clear_counts();
    @(negedge CLK);
    START = 1'b1;
    sweeping = 1'b1;
    @(negedge CLK);
    START = 1'b0;
    finished = 0;
    for (int cycle = 0; cycle < SWEEP_CYCLES && !finished; cycle++) begin
      @(negedge CLK);
      finished = DONE === 1'b1;
    end
    sweeping = 1'b0;
  endtask

  task automatic check_coverage(input string name);
    if (searches != SEARCHES)
      fail($sformatf("%0s: %0d searches, expected %0d", name, searches, SEARCHES));
    for (int fill = 0; fill < 2; fill++)
      for (int code = 0; code < 8; code++)
        for (int early = 0; early < 2; early++)
          for (int key_index = 0; key_index < 2; key_index++)
            if (searched[fill][code][early][key_index] != 1)
              fail($sformatf("%0s: fill %0d code %0d EARLY %0d key %0d searched %0d times", name, fill, code,
                             early, key_index, searched[fill][code][early][key_index]));
  endtask

  string cases_path, fills_path;
  int cases_file, fills_file, status, case_count;
  // Icarus reads a word with %s only into a vector
  logic [8 * 64 - 1:0] name;
  logic [8:0] case_window;
  logic [7:0] expected_passing;
  logic [2:0] expected_code;
  logic expected_fail, expected_clipped;
  bit finished;
  logic [15:0] word;

  initial begin
    if (!$value$plusargs("cases=%s", cases_path) || !$value$plusargs("fills=%s", fills_path))
      $fatal(1, "bench needs +cases=FILE and +fills=FILE");

    fills_file = $fopen(fills_path, "r");
    if (fills_file == 0)
      $fatal(1, "cannot open %s", fills_path);
    for (int fill = 0; fill < 2; fill++)
      for (int row = 0; row < 16; row++) begin
        if ($fscanf(fills_file, "%b", word) != 1)
          $fatal(1, "%s: fill %0d row %0d unreadable", fills_path, fill, row);
        fills[fill][row] = word;
      end
    for (int key_index = 0; key_index < 2; key_index++) begin
      if ($fscanf(fills_file, "%b", word) != 1)
        $fatal(1, "%s: key %0d unreadable", fills_path, key_index);
      keys[key_index] = word;
    end
    $fclose(fills_file);

    // reset test: every input but the clock and RESET unknown
    window = '1;
    RESET = 1'b1;
    START = 1'bx;
    @(posedge CLK);
    watching = 1'b1;
    @(negedge CLK);
    check_reset_values("first cycle of reset");
    @(negedge CLK);
    START = 1'b0;
    RESET = 1'b0;
    repeat (3) @(negedge CLK);
    check_reset_values("idle after reset");

    // reset in the middle of a sweep
    window = 9'b000011110;
    @(negedge CLK);
    START = 1'b1;
    @(negedge CLK);
    START = 1'b0;
    operations = 0;
    repeat (60) @(negedge CLK);
    if (operations == 0 || DONE !== 1'b0)
      fail("no sweep running 60 cycles after START");
    RESET = 1'b1;
    @(negedge CLK);
    RESET = 1'b0;
    check_reset_values("reset during a sweep");
    repeat (10) @(negedge CLK);
    check_reset_values("idle after a reset during a sweep");

    cases_file = $fopen(cases_path, "r");
    if (cases_file == 0)
      $fatal(1, "cannot open %s", cases_path);
    case_count = 0;
    forever begin
      status = $fscanf(cases_file, "%s %b %b %b %b %b\n", name, case_window, expected_passing, expected_code,
                       expected_fail, expected_clipped);
      if (status == -1)
        break;
      if (status != 6)
        $fatal(1, "%s: case %0d unreadable", cases_path, case_count + 1);
      case_count++;

      window = case_window;
      sweep(finished);
      if (!finished) begin
        fail($sformatf("%0s: no DONE within %0d cycles", name, SWEEP_CYCLES));
      end else begin
        check_coverage(name);
        check_idle_outputs(name);
        if (PASSING !== expected_passing)
          fail($sformatf("%0s: PASSING %b, expected %b", name, PASSING, expected_passing));
        if (FAIL !== expected_fail || CLIPPED !== expected_clipped)
          fail($sformatf("%0s: FAIL %b CLIPPED %b, expected %b %b", name, FAIL, CLIPPED, expected_fail,
                         expected_clipped));
        if (CODE !== expected_code || TRIM !== expected_code)
          fail($sformatf("%0s: CODE %b TRIM %b, expected %b", name, CODE, TRIM, expected_code));
        // DONE and the result hold until the next START
        repeat (5) @(negedge CLK);
        if (DONE !== 1'b1 || CODE !== expected_code || TRIM !== expected_code)
          fail($sformatf("%0s: result not held after DONE", name));
      end
      $display("case %0s: window[8:0] %b, PASSING[7:0] %b, CODE %b, FAIL %b, CLIPPED %b", name, case_window,
               PASSING, CODE, FAIL, CLIPPED);
    end
    $fclose(cases_file);

    $display("cases = %0d", case_count);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", $countones(unknown_bits));
    $finish;
  end

endmodule
