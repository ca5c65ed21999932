// Relaxation oscillator of the Nelif model, its half period taken from the table at the current code.
`timescale 1ns / 1fs

module nelif_osc_model (
    input  real  osc_hz,
    output logic osc
);

  initial osc = 1'b0;

  // A zero frequency (no code yet) stops the oscillator until the table gives one
  always begin
    if (osc_hz > 0.0) #(0.5e9 / osc_hz) osc = ~osc;
    else @(osc_hz);
  end

endmodule
