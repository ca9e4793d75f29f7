// d_cosim moves Icarus on in whole time units, so the unit is 1 ps
`timescale 1ps / 1ps

module nutrec_lockdet (
    input  logic clk,
    input  logic en,
    input  logic up,
    input  logic dn,
    output logic lock
);

  logic       clear;
  logic [4:0] quiet;

  // The clear is a variable set by always_comb, which runs once at time zero.
  // d_cosim starts its inputs at 0 without an event, and a clear taken
  // straight from the en port would then never fire in simulation.
  always_comb clear = !en;

  // quiet wraps to zero on the 32nd quiet symbol, as lock rises
  always_ff @(negedge clk or posedge clear) begin
    if (clear) begin
      quiet <= '0;
      lock  <= 1'b0;
    end else if (up || dn) begin
      quiet <= '0;
      lock  <= 1'b0;
    end else if (!lock) begin
      quiet <= quiet + 5'd1;
      lock  <= (quiet == 5'd31);
    end
  end

endmodule
