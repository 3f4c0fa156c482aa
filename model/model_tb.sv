// Bench of the real-number model (model/modulator.sv): a coherent sine into modulator_model,
// its bitstream written for the SNDR measure (benches/sndr.tcl).
//
// Plusargs:
//   +params=FILE    the model's parameters (read by the model)
//   +mode=slow|fast slow: mode pin high, 1.28 MHz clock; fast: mode low, 5.12 MHz (default fast)
//   +amp_dbfs=A     tone amplitude in dB of full scale (default -3)
//   +bin=K          tone cycles in the record (default 79: prime, so the record holds whole
//                   cycles with no shorter repeat; 79 fs/2^15 = 3.09 kHz slow, 12.3 kHz fast)
//   +nfft=N         bits written (default 32768 = 2^15)
//   +nsettle=M      clocks run before the record (default 1024), after 4 clocks of reset
//   +out=FILE       the bitstream, one line a clock: +1 or -1 (bs read at clk rising, as the
//                   comparator's edge sees the flip-flop); default bits.txt
//   +seed=S         the model's noise seed (read by the model; default 1)
//   +fu             the model prints its own integrator unity-gain frequencies (no run)
// The tone: vin_fs = 10^(A/20) sin(2 pi K n / N) with n the clock count in the record
// (continuous in time: the phase advances with time, n = t / T); it is updated a quarter
// clock after each clock edge, between the model's edges, which read it.
`timescale 1ns/1fs
module model_tb;
  logic clk, mode, rst_n, bs;
  real  vin_fs;
  modulator_model dut (.clk(clk), .mode(mode), .rst_n(rst_n), .vin_fs(vin_fs), .bs(bs));

  localparam real PI = 3.14159265358979;
  string  mode_s, out;
  real    amp_dbfs, amp, t_half_ns, t_clk_ns, t0_ns;
  int     bin, nfft, nsettle, fd;

  initial begin
    clk = 0; rst_n = 0; vin_fs = 0.0;
    if (!$value$plusargs("mode=%s", mode_s)) mode_s = "fast";
    if (mode_s == "slow") mode = 1;
    else if (mode_s == "fast") mode = 0;
    else $fatal(1, "model_tb: +mode=%s is neither slow nor fast", mode_s);
    // +fu: the model prints its fu at time 0; no record (Verilator's $finish ends the run at
    // the end of the time step, so the record sits in the else branch)
    if ($test$plusargs("fu")) begin
      #1 $finish;
    end else begin
      if (!$value$plusargs("amp_dbfs=%f", amp_dbfs)) amp_dbfs = -3.0;
      if (!$value$plusargs("bin=%d", bin)) bin = 79;
      if (!$value$plusargs("nfft=%d", nfft)) nfft = 32768;
      if (!$value$plusargs("nsettle=%d", nsettle)) nsettle = 1024;
      if (!$value$plusargs("out=%s", out)) out = "bits.txt";
      if (nfft < 16 || bin < 1 || bin >= nfft / 2) $fatal(1, "model_tb: bin %0d outside 1..nfft/2 (nfft %0d)", bin, nfft);
      amp = 10.0 ** (amp_dbfs / 20.0);
      t_clk_ns = mode ? 1.0e3 / 1.28 : 1.0e3 / 5.12;
      t_half_ns = t_clk_ns / 2.0;
      fd = $fopen(out, "w");
      if (fd == 0) $fatal(1, "model_tb: cannot write %s", out);
      // reset: 4 clocks
      repeat (8) #(t_half_ns) clk = ~clk;
      rst_n = 1;
      t0_ns = $realtime + (nsettle * t_clk_ns);
      fork
        // the clock and the record
        begin
          for (int k = 0; k < nsettle + nfft; k++) begin
            #(t_half_ns) clk = 1;
            if (k >= nsettle) $fdisplay(fd, "%0d", bs ? 1 : -1);
            #(t_half_ns) clk = 0;
          end
        end
        // the tone, a quarter clock after each edge
        begin
          #(t_half_ns / 2.0);
          forever begin
            vin_fs = amp * $sin(2.0 * PI * bin * (($realtime - t0_ns) / t_clk_ns) / nfft);
            #(t_half_ns);
          end
        end
      join_any
      $fclose(fd);
      $finish;
    end
  end
endmodule
