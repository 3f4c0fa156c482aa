// Loop equations of the second-order continuous-time delta-sigma modulator: the seed of the
// real-number model. It sizes C1, C2, Rz, Idac2 and gr and shows the design-review points
// DR-1 (half a clock of loop delay, compensated by the direct path through Rz), DR-2 (peak
// integrator swings) and DR-3 (Gm/C spread from x0.75 to x1.45).
//
// The circuit, in differential voltages and currents (fast mode; slow mode has every C four
// times larger and a four times slower clock, which is the same loop in clock units):
//
//   C1 dv1/dt = Gm1 u(t) - Idac1 b - gr vc2           integrator 1, resonator from the C2 node
//   i2        = Gm2 v1 - Idac2 b                      current into integrator 2's Rz-C2 network
//   C2 dvc2/dt = i2                                   C2 node
//   y         = vc2 + Rz i2                           integrator 2 output = comparator input
//   q[k]      = sign(y(kT))                           StrongARM at clk rising
//   b(t)      = q[k] for kT + T/2 <= t < (k+1)T + T/2 flip-flop at clk falling: half a clock of delay
//
// Sampled at the clock, the loop equals the discrete prototype NTF = (1 - z^-1)^2 when
//   Gm1 Gm2 / (C1 C2 fs^2) = c,  Rz C2 fs = 1/alpha with 0.875 alpha^2 - 2 alpha + 1 = 0,
//   Idac2 Rz / Vfs = 0.875 c, for any c > 0 (a 1-bit quantizer ignores the loop's scale).
// The resonator gr Gm2 / (C1 C2) = w0^2, w0 = pi fs / (OSR sqrt(3)), moves the NTF zeros to
// the band's optimum.
//
// Gm/C spread: every transconductance and DAC current is multiplied by `scale` (Gm and the DAC
// reference both follow 1/Rt, so Vfs = Idac1/Gm1 stays), and Rz by 1/scale (Rz C2 follows the
// same resistor-and-capacitor spread), so the loop is the nominal one run `scale` times faster.
//
// Run: `make loop-seed` (verilator --binary model/loop_seed.sv); plusargs +scale_pct=N (Gm/C in
// % of nominal), +centre_pct=N (Gm/C in % at which the loop equals the prototype; default 130),
// +gr_centre_pct=N (the same for the resonator; default 110), +resonator=0|1, +direct=0|1,
// +dc_fs_pct=N (a DC input instead of the -3 dBFS tone: prints the sinc2 mean of mod_dc).
module loop_seed;
  // ---- design values (fast mode) ------------------------------------------------------------
  localparam real FS     = 5.12e6;            // clock, Hz
  localparam real T      = 1.0 / FS;
  localparam int  OSR    = 64;
  localparam real VFS    = 0.3;               // full scale, V peak differential
  localparam real GM1    = 20.0e-6;           // two gm_units
  localparam real GM2    = 10.0e-6;           // one gm_unit
  localparam real C1     = 12.2e-12;          // k1 = Gm1/(C1 fs) = 0.32
  localparam real C2     = 6.51e-12;          // k2 = Gm2/(C2 fs) = 0.30: integrator 2 scaled to
                                              // 0.75 of k2 = 0.4 so its output stays within
                                              // +-0.5 V at Gm/C x1.45 (DR-2)
  localparam real ALPHA  = (2.0 - $sqrt(0.5)) / 1.75;        // 0.7388: root of 0.875a^2 - 2a + 1
  localparam real KLOOP  = (GM1 / (C1 * FS)) * (GM2 / (C2 * FS));  // c = k1 k2 = 0.128
  localparam real IDAC1  = GM1 * VFS;                           // 6 uA
  localparam real PI     = 3.14159265358979;
  localparam real W0     = PI * FS / (OSR * $sqrt(3.0));       // optimal NTF zero, rad/s
  // Centring: the loop equals the prototype exactly when Gm/C is CENTRE times its nominal
  // value, so the spread runs from a damped loop (low Gm/C) to the prototype (high Gm/C).
  real CENTRE, RZ, IDAC2, GR;
  // ---- run lengths --------------------------------------------------------------------------
  localparam int  NFFT   = 16384;             // clocks analysed
  localparam int  NSET   = 512;               // clocks discarded first
  localparam int  SUB    = 16;                // Runge-Kutta steps per half clock
  localparam int  FBIN   = 37;                // tone bin (coherent, prime)
  localparam int  NBAND  = NFFT / (2 * OSR);  // last in-band bin

  real scale, gm1, gm2, gr, rz, idac1, idac2, amp, dc;
  real v1, vc2, t, b, v1_peak, y_peak, vc2_peak;
  int  q [NFFT];
  int  scale_pct, centre_pct, gr_centre_pct, use_res, use_direct, dc_pct;
  bit  tone;

  function automatic real fabs(real x);
    return (x < 0.0) ? -x : x;
  endfunction

  function automatic real u_at(real tt);
    return tone ? amp * $sin(2.0 * PI * FBIN * FS / NFFT * tt) : dc;
  endfunction

  // Derivatives of the two states for a held DAC level b.
  function automatic real dv1(real tt, real x1, real x2, real bb);
    return (gm1 * u_at(tt) - idac1 * bb - gr * x2) / C1;
  endfunction
  function automatic real dvc2(real x1, real bb);
    return (gm2 * x1 - idac2 * bb) / C2;
  endfunction

  // Half a clock with the DAC held: classical fourth-order Runge-Kutta.
  task automatic half_clock();
    real h, a1, a2, b1, b2, c1, c2, d1, d2;
    h = T / (2.0 * SUB);
    for (int s = 0; s < SUB; s++) begin
      a1 = dv1(t, v1, vc2, b);                           a2 = dvc2(v1, b);
      b1 = dv1(t + h/2, v1 + h/2*a1, vc2 + h/2*a2, b);   b2 = dvc2(v1 + h/2*a1, b);
      c1 = dv1(t + h/2, v1 + h/2*b1, vc2 + h/2*b2, b);   c2 = dvc2(v1 + h/2*b1, b);
      d1 = dv1(t + h, v1 + h*c1, vc2 + h*c2, b);         d2 = dvc2(v1 + h*c1, b);
      v1  = v1  + h/6 * (a1 + 2*b1 + 2*c1 + d1);
      vc2 = vc2 + h/6 * (a2 + 2*b2 + 2*c2 + d2);
      t   = t + h;
      if (fabs(v1) > v1_peak) v1_peak = fabs(v1);
      if (fabs(vc2) > vc2_peak) vc2_peak = fabs(vc2);
      if (fabs(vc2 + rz * (gm2 * v1 - idac2 * b)) > y_peak) y_peak = fabs(vc2 + rz * (gm2 * v1 - idac2 * b));
    end
  endtask

  // In-band SQNR of the bitstream with a Hann window: signal = tone bin +-2, noise = bins 3 up
  // to the band edge without the signal bins.
  function automatic real sqnr_db();
    real ps, pn, re, im, w, ph;
    ps = 0.0; pn = 0.0;
    for (int k = 3; k <= NBAND; k++) begin
      re = 0.0; im = 0.0;
      for (int n = 0; n < NFFT; n++) begin
        w  = 0.5 - 0.5 * $cos(2.0 * PI * n / NFFT);
        ph = 2.0 * PI * k * n / NFFT;
        re = re + w * q[n] * $cos(ph);
        im = im - w * q[n] * $sin(ph);
      end
      if (k >= FBIN - 2 && k <= FBIN + 2) ps = ps + re*re + im*im;
      else pn = pn + re*re + im*im;
    end
    return 10.0 * $log10(ps / pn);
  endfunction

  // The sinc2-weighted mean of the bench mod_dc: clocks 33 to 160, w = 64.5 - |i - 63.5|.
  function automatic real sinc2_mean();
    real sw, swb, w;
    sw = 0.0; swb = 0.0;
    for (int i = 0; i < 128; i++) begin
      w = 64.5 - fabs(i - 63.5);
      sw = sw + w; swb = swb + w * q[32 + i];
    end
    return swb / sw;
  endfunction

  initial begin
    int nclk;
    real y;
    if (!$value$plusargs("scale_pct=%d", scale_pct)) scale_pct = 100;
    if (!$value$plusargs("resonator=%d", use_res)) use_res = 1;
    if (!$value$plusargs("direct=%d", use_direct)) use_direct = 1;
    tone = ($value$plusargs("dc_fs_pct=%d", dc_pct) == 0);
    if (!$value$plusargs("centre_pct=%d", centre_pct)) centre_pct = 130;
    CENTRE = centre_pct / 100.0;
    RZ     = CENTRE / (ALPHA * C2 * FS);                  // Rz C2 fs = CENTRE / alpha
    IDAC2  = 0.875 * KLOOP * CENTRE * CENTRE * VFS / RZ;  // Idac2 Rz / Vfs = 0.875 c CENTRE^2
    if (!$value$plusargs("gr_centre_pct=%d", gr_centre_pct)) gr_centre_pct = 110;
    GR     = W0 * W0 * C1 * C2 / GM2 / (gr_centre_pct * gr_centre_pct / 1.0e4); // zeros at w0 there
    scale = scale_pct / 100.0;
    gm1 = GM1 * scale;  gm2 = GM2 * scale;  gr = (use_res != 0) ? GR * scale : 0.0;
    idac1 = IDAC1 * scale;  idac2 = (use_direct != 0) ? IDAC2 * scale : 0.0;
    rz = RZ / scale;                 // direct=0 keeps Rz (the loop of DR-1) without Idac2
    amp = VFS * $pow(10.0, -3.0 / 20.0);
    dc = VFS * dc_pct / 100.0;
    v1 = 0.0; vc2 = 0.0; t = 0.0; b = 1.0;
    v1_peak = 0.0; y_peak = 0.0; vc2_peak = 0.0;
    nclk = tone ? NSET + NFFT : 160;
    for (int k = 0; k < nclk; k++) begin
      // clk rising at t = kT: the comparator decides on y
      y = vc2 + rz * (gm2 * v1 - idac2 * b);
      if (tone && k == NSET) begin v1_peak = 0.0; y_peak = 0.0; vc2_peak = 0.0; end
      if (tone && k >= NSET) q[k - NSET] = (y > 0.0) ? 1 : -1;
      if (!tone) q[k] = (y > 0.0) ? 1 : -1;
      half_clock();
      // clk falling at t = kT + T/2: the flip-flop moves the DAC
      b = (y > 0.0) ? 1.0 : -1.0;
      half_clock();
    end
    if (tone)
      $display("scale=%0.2f resonator=%0d direct=%0d sqnr_db=%0.1f v1_peak_v=%0.3f vc2_peak_v=%0.3f y_peak_v=%0.3f",
               scale, use_res, use_direct, sqnr_db(), v1_peak, vc2_peak, y_peak);
    else
      $display("scale=%0.2f resonator=%0d direct=%0d vin_fs=%0.2f sinc2_mean=%0.4f v1_peak_v=%0.3f y_peak_v=%0.3f",
               scale, use_res, use_direct, dc_pct / 100.0, sinc2_mean(), v1_peak, y_peak);
    $display("design: centre=%0.2f gr_centre=%0.2f C1=%0.2f pF C2=%0.2f pF Rz=%0.1f kOhm Idac1=%0.3f uA Idac2=%0.4f uA gr=%0.4f uS",
             CENTRE, gr_centre_pct / 100.0, C1 * 1e12, C2 * 1e12, RZ * 1e-3, IDAC1 * 1e6, IDAC2 * 1e6, GR * 1e6);
    $finish;
  end
endmodule
