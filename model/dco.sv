`timescale 1ps/1fs

module nutap_dco_model #(
  parameter real F_BAND0 = 2.0e9,
  parameter real BAND_PITCH = 0.0216,
  parameter real FINE_LSB = 7.0e-5,
  parameter integer START_BAND = 32,
  parameter integer START_FINE = 512,
  parameter real START_PHASE = 0.0,
  parameter real JITTER = 0.0,
  parameter integer SEED = 1
) (
  input  logic [5:0] band,
  input  logic [9:0] fine,
  output logic       ckv
);

  // phase in CKV cycles at phase_time (ps), rising edges on whole cycles
  real frequency;
  real phase;
  real phase_time;
  integer half;
  integer seed;
  event retune;

  function automatic real tuning(input integer band_code, input integer fine_code);
    tuning = F_BAND0 * $exp(band_code * $ln(1.0 + BAND_PITCH)) * (1.0 + FINE_LSB * (fine_code - 512));
  endfunction

  function automatic real phase_now();
    phase_now = phase + frequency * 1.0e-12 * ($realtime - phase_time);
  endfunction

  function automatic real period();
    period = 1.0e12 / frequency;
  endfunction

  task automatic advance();
    phase = phase_now();
    phase_time = $realtime;
  endtask

  // phase step in cycles, positive is ahead. It is taken on the next CKV edge, so a step under half a
  // cycle never makes a runt pulse.
  task automatic shift(input real cycles);
    @(ckv);
    advance();
    phase = phase + cycles;
    -> retune;
  endtask

  initial begin : oscillate
    real wait_time;
    real noise;

    seed = SEED;
    frequency = tuning(START_BAND, START_FINE);
    phase = START_PHASE;
    phase_time = 0.0;
    half = $rtoi($floor(2.0 * phase));
    ckv = ~half[0];

    forever begin
      wait_time = ((half + 1) * 0.5 - phase) / frequency * 1.0e12;
      if (wait_time < 0.0)
        wait_time = 0.0;
      fork
        #(wait_time);
        @(band or fine or retune);
      join_any
      disable fork;
      advance();

      while (phase >= (half + 1) * 0.5 - 1.0e-5) begin
        half = half + 1;
        ckv = ~half[0];
        if (JITTER > 0.0 && !half[0]) begin
          noise = $dist_normal(seed, 0, 1000000) / 1.0e6;
          phase = phase + noise * JITTER * frequency;
        end
      end

      if (!$isunknown(band) && !$isunknown(fine))
        frequency = tuning(band, fine);
    end
  end

endmodule
