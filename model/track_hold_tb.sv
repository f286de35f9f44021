// Testbench for the track-and-hold model: a coherent tone in, one held sample a clock period out.
`timescale 1ps / 1fs

module track_hold_tb #(
  parameter real TONE_HZ = 968.75e6,
  parameter real AMPLITUDE = 0.2,             // differential at the pins, V
  parameter integer RECORD = 128,
  parameter integer SETTLE = 16,              // clock periods before the first sample
  parameter integer PERIOD = 250,             // ps, 4 GS/s
  parameter integer SAMPLE_DELAY = 100        // ps after the switch opens
);

  localparam real PI = 3.14159265358979323846;

  real vin, outp, outn;
  logic phi;
  integer step, file, count;

  track_hold dut (.vin(vin), .phi(phi), .outp(outp), .outn(outn));

  // STIMULUS
  // Inputs change half a step after the model's own steps, so no update races one. PHI is high
  // for the first half of each period.
  initial begin
    vin = 0.0;
    phi = 1'b1;
    step = 0;
    #0.5;
    forever begin
      vin = AMPLITUDE * $sin(2.0 * PI * TONE_HZ * (step + 0.5) * 1e-12);
      phi = (step % PERIOD) < PERIOD / 2;
      step = step + 1;
      #1;
    end
  end

  // HELD SAMPLES
  initial begin
    file = $fopen("samples.txt", "w");
    if (file == 0) begin
      $display("track_hold_tb: can't open samples.txt");
      $finish;
    end
    #(SETTLE * PERIOD + PERIOD / 2 + SAMPLE_DELAY + 0.5);
    for (count = 0; count < RECORD; count = count + 1) begin
      $fdisplay(file, "%.12e", outp - outn);
      #(PERIOD);
    end
    $fclose(file);
    $finish;
  end

endmodule
