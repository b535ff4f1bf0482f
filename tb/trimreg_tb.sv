// -----------------------------------------------------------------------------
// trimreg_tb.sv
// Self-checking testbench of the trim decoder
// -----------------------------------------------------------------------------

`timescale 1ns / 1ps

module trimreg_tb;

  logic       en;
  logic [3:0] trim;
  logic [1:0] fine, fine_n;
  logic [2:0] coarse, coarse_n;

  int failures = 0;
  int checks   = 0;

  trimreg dut (
    .en       (en),
    .trim     (trim),
    .fine     (fine),
    .fine_n   (fine_n),
    .coarse   (coarse),
    .coarse_n (coarse_n)
  );

  // reference: number of coarse groups on, then the thermometer
  function automatic logic [2:0] groups(input logic [1:0] code);
    int count = code;
    groups = 3'b000;
    for (int unit = 0; unit < 3; unit++)
      if (unit < count) groups[unit] = 1'b1;
  endfunction

  task automatic check(input string label);
    logic [1:0] want_fine, want_fine_n;
    logic [2:0] want_coarse;
    want_fine   = en ? trim[1:0] : 2'b00;
    want_fine_n = ~want_fine;
    want_coarse = en ? groups(trim[3:2]) : 3'b000;
    checks++;
    // a reduction XOR is x when any bit is x or z
    if ((^{fine, fine_n, coarse, coarse_n}) === 1'bx) begin
      failures++;
      $display("FAIL %s: en=%b trim=%b unknown output fine=%b coarse=%b", label, en, trim, fine, coarse);
    end else if (fine !== want_fine || fine_n !== want_fine_n
                 || coarse !== want_coarse || coarse_n !== ~want_coarse) begin
      failures++;
      $display("FAIL %s: en=%b trim=%b fine=%b/%b coarse=%b/%b, want %b/%b and %b",
               label, en, trim, fine, fine_n, coarse, coarse_n, want_fine, want_fine_n, want_coarse);
    end
  endtask

  initial begin
    // reset: EN low with the inputs driven, every output known and off
    en = 1'b0;
    for (int code = 0; code < 16; code++) begin
      trim = code[3:0];
      #1 check("reset");
    end

    // every code at both EN levels
    for (int level = 0; level < 2; level++) begin
      en = level[0];
      for (int code = 0; code < 16; code++) begin
        trim = code[3:0];
        #1 check("code");
      end
    end

    $display("trimreg checks = %0d", checks);
    $display("trimreg failures = %0d", failures);
    $finish;
  end

endmodule
