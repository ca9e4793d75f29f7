`timescale 1ps / 1ps

module lockdet_reset;

  logic clk, en, up, dn;
  wire  lock;
  logic armed = 1'b0;
  int   unknown = 0;

  nutrec_lockdet dut (.clk(clk), .en(en), .up(up), .dn(dn), .lock(lock));

  task automatic check(input string name);
    if ($isunknown(lock)) begin
      unknown++;
      $display("unknown lock = %b at %s", lock, name);
    end
  endtask

  // any later slip into X or Z, between the checks too
  always @(lock)
    if (armed && $isunknown(lock)) begin
      unknown++;
      $display("lock went to %b at %0t ps", lock, $time);
    end

  // inputs at each level in turn, clear, then release
  task automatic phase(input logic level, input string name);
    {clk, up, dn} = {3{level}};
    #10_000;
    en = 1'b0;
    #20_000;
    armed = 1'b1;
    check({name, " after clear"});
    en = 1'b1;
    #20_000;
    check({name, " after release"});
  endtask

  initial begin
    en = 1'b1;
    {clk, up, dn} = 3'bxxx;
    #5_000;
    phase(1'b0, "inputs 0");
    phase(1'b1, "inputs 1");
    phase(1'bx, "inputs x");
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
