// Reference receiver: the pin's edges reach refclk after a fixed delay
`timescale 1ns / 1fs

module refbuf (
  input  logic ref_in,
  output logic refclk,
  output int   errors
);
  import analog_params::*;

  real delay_s;
  real period_s;
  real last_edge_s;
  bit  missing;

  initial begin
    errors = 0;
    refclk = 1'b0;
    delay_s = param("refbuf_delay_s");
    period_s = 1.0 / param("ref_hz");
    last_edge_s = 0.0;
    missing = 0;

    // Missing reference: no refclk edge for more than two periods
    forever begin
      #(period_s * NS);
      if ($realtime / NS - last_edge_s > 2.0 * period_s) begin
        if (!missing) begin
          errors++;
          $display("model error: refbuf: no reference edge since %.3f us (at %.3f us)",
                   last_edge_s * 1e6, $realtime / 1e3);
        end
        missing = 1;
      end else
        missing = 0;
    end
  end

  always @(ref_in)
    refclk <= #(delay_s * NS) (ref_in === 1'b1);

  always @(posedge refclk)
    last_edge_s = $realtime / NS;
endmodule
