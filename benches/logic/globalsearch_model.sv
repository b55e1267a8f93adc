// Behavioural model of the globalsearch macro for the trim search bench
`timescale 1ns / 1ps

module globalsearch_model #(
  parameter real SEARCH_NS = 3.0,
  parameter real HOLD_NS = 1.0
) (
  input  logic        CLK,
  input  logic        SRCH,
  input  logic        WRITE,
  input  logic        READ,
  input  logic [3:0]  A,
  input  logic [15:0] D,
  input  logic [15:0] M,
  input  logic [2:0]  TRIM,
  input  logic        EARLY,
  output logic [15:0] MATCH,

  // Cut-off positions that search right, position TRIM + 1 - EARLY. EARLY moves the
  // cut-off one code earlier, as the guard delay does.
  input  logic [8:0]  window
);

  logic [15:0] data [16];
  logic [15:0] mask [16];

  initial begin
    MATCH = 'x;
    for (int row = 0; row < 16; row++) begin
      data[row] = 'x;
      mask[row] = 'x;
    end
  end

  function automatic int mismatches(input int row, input logic [15:0] key, input logic [15:0] key_mask);
    logic [15:0] differ;
    differ = ~(mask[row] | key_mask) & (data[row] ^ key);
    if ($isunknown(differ))
      return -1;
    return $countones(differ);
  endfunction

  // lowest position that searches right, 9 when none does
  function automatic int window_low();
    window_low = 9;
    for (int position = 8; position >= 0; position--)
      if (window[position])
        window_low = position;
  endfunction

  task search();
    logic [15:0] result;
    int position, count;

    position = int'(TRIM) + 1 - int'(EARLY);
    for (int row = 0; row < 16; row++) begin
      count = mismatches(row, D, M);
      if (count < 0 || (^{TRIM, EARLY}) === 1'bx)
        result[row] = 1'bx;
      else if (window[position])
        result[row] = count == 0;
      // cut-off too early: the slowest single-trit mismatch is not sensed yet
      else if (position < window_low())
        result[row] = count <= 1;
      // cut-off too late: the full-match lines have drooped
      else
        result[row] = 1'b0;
    end

    MATCH <= #(HOLD_NS) 'x;
    MATCH <= #(SEARCH_NS) result;
  endtask

  // Icarus 13 takes $isunknown of a concatenation as 1, so unknown pins are found by reduction XOR.
  always @(posedge CLK) begin
    if ((^{SRCH, WRITE, READ}) === 1'bx) begin
      for (int row = 0; row < 16; row++) begin
        data[row] = 'x;
        mask[row] = 'x;
      end
      MATCH <= #(HOLD_NS) 'x;
    end else if (SRCH + WRITE + READ == 1) begin
      if (SRCH)
        search();
      if (WRITE) begin
        if ($isunknown(A)) begin
          for (int row = 0; row < 16; row++) begin
            data[row] = 'x;
            mask[row] = 'x;
          end
        end else begin
          data[A] = D;
          mask[A] = M;
        end
      end
    end
  end

endmodule
