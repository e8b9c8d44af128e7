`timescale 1ns / 1ps

module exg_channel #(
  // defaults: the tt figures of scripts/model_params.py in the model bench,
  // signoff run signoff/exg_channel.toml, model bench at tt, 2026-12-26,
  // block benches on the extracted core and the schematic blocks
  parameter real GM_ECG = 5.509e-07,
  parameter real GM_EMG = 5.503e-06,
  parameter real CIN = 2.019e-11,
  parameter real CF = 4.262e-13,
  parameter real CL_ECG = 3.358e-12,
  parameter real CL_EMG = 2.213e-12,
  parameter real CP = 7.197e-13,
  parameter real R_EL = 1e+06,
  parameter real G_P = 6.376e-15,
  parameter real G_J = 1.851e-11,
  parameter real TAU_S = 1.388,
  parameter real F_SERVO = 1e+05,
  parameter real Q_SERVO = 0.5,
  parameter real K_S_ECG = 0.113,
  parameter real K_S_EMG = 0.114,
  parameter real GM_BUF_ECG = 5.728e-09,
  parameter real GM_BUF_EMG = 3.442e-07,
  parameter real C_BUF = 2.005e-12,
  parameter real R_ISO = 1.96e+04,
  parameter real EN_WHITE_ECG = 2.544e-06,
  parameter real EN_WHITE_EMG = 1.885e-06,
  parameter real EN_FLICKER_ECG = 2.448e-05,
  parameter real EN_FLICKER_EMG = 4.625e-05,
  parameter real EN_JUNCTION_ECG = 1.379e-05,
  parameter real EN_JUNCTION_EMG = 2.071e-05,
  parameter real IDD_ECG = 8.616e-08,
  parameter real IDD_EMG = 5.717e-07,
  parameter real VDD_MIN = 0.5,
  parameter real DT = 1e-6,
  parameter integer SEED = 1,
  parameter integer NOISE = 1
) (
  input  real  INP,
  input  real  INN,
  output real  OUT,
  output real  VREF,
  input  logic RANGE,
  input  real  VDD,
  input  real  IBIAS
);

  localparam real PI = 3.14159265358979;
  localparam real IBIAS_NOMINAL = 5e-9;
  localparam real RAIL_MARGIN = 0.05;

  // flicker as two first-order sections per decade, corners from 10^-2.5 to
  // 10^4.5 Hz, which holds 1/f within 0.5 dB from 0.01 Hz to 10 kHz; the 1/f^2
  // part is one leaky integrator with its corner at 0.01 Hz
  localparam integer FLICKER_SECTIONS = 15;
  localparam real FLICKER_LOWEST_HZ = 3.16227766e-3;
  localparam real FLICKER_RATIO = 3.16227766;
  localparam real JUNCTION_CORNER_HZ = 0.01;

  // time constants and gains
  localparam real A0 = CIN / CF;
  localparam real C_TOTAL = CIN + CF + CP;
  localparam real G_TOTAL = G_P + G_J;
  localparam real TAU_IN = R_EL * CIN;

  // OTAO drives CL and, through CF, the inputs' own capacitance in series
  localparam real TAU_C_ECG = (CL_ECG * C_TOTAL + CF * (CIN + CP)) / (GM_ECG * CF);
  localparam real TAU_C_EMG = (CL_EMG * C_TOTAL + CF * (CIN + CP)) / (GM_EMG * CF);

  // the core's nodal equations with R_EL on each input give
  // 1 + s (TAU_IN + TAU_C) + s^2 TAU_IN TAU_X, whose two real poles are
  // realised apart
  localparam real TAU_X_ECG = (CL_ECG * (CF + CP) + CF * CP) / (GM_ECG * CF);
  localparam real TAU_X_EMG = (CL_EMG * (CF + CP) + CF * CP) / (GM_EMG * CF);
  localparam real ROOT_ECG = $sqrt((TAU_IN + TAU_C_ECG) ** 2 - 4.0 * TAU_IN * TAU_X_ECG);
  localparam real ROOT_EMG = $sqrt((TAU_IN + TAU_C_EMG) ** 2 - 4.0 * TAU_IN * TAU_X_EMG);
  localparam real TAU_SLOW_ECG = (TAU_IN + TAU_C_ECG + ROOT_ECG) / 2.0;
  localparam real TAU_SLOW_EMG = (TAU_IN + TAU_C_EMG + ROOT_EMG) / 2.0;
  localparam real TAU_FAST_ECG = (TAU_IN + TAU_C_ECG - ROOT_ECG) / 2.0;
  localparam real TAU_FAST_EMG = (TAU_IN + TAU_C_EMG - ROOT_EMG) / 2.0;
  localparam real TAU_BUF_ECG = C_BUF / GM_BUF_ECG + R_ISO * C_BUF;
  localparam real TAU_BUF_EMG = C_BUF / GM_BUF_EMG + R_ISO * C_BUF;

  real idd;

  // coefficients
  real in_decay[0:1], c_decay[0:1], buf_decay[0:1];
  real node_decay, node_gain;
  real feedback_pole, feedback_decay, feedback_gain;
  real white_sigma[0:1], flicker_scale[0:1], junction_scale[0:1];
  real flicker_decay[0:FLICKER_SECTIONS-1], flicker_kick[0:FLICKER_SECTIONS-1];
  integer flicker_hold[0:FLICKER_SECTIONS-1], noise_count;
  real junction_decay, junction_kick;
  integer seed;

  // state: electrodes as driven, AP and AN as charges, the rest about VREF
  real electrode_p, electrode_n;
  real charge_p, charge_n;
  real otao_ideal, otao, out_buffer;
  real servo, servo_drive;
  real servo_in[1:2], servo_out[1:2], servo_a[0:2];
  real flicker[0:FLICKER_SECTIONS-1];
  real flicker_total, junction;

  real prewarp;
  logic servo_pair;
  real ap, an, offset, candidate, headroom, vin_noise, relative_out, fresh, fastest;
  logic emg_range, powered, noted;
  integer k;

  function automatic real tau_c(input logic emg);
    tau_c = emg ? TAU_C_EMG : TAU_C_ECG;
  endfunction

  function automatic real tau_slow(input logic emg);
    tau_slow = emg ? TAU_SLOW_EMG : TAU_SLOW_ECG;
  endfunction

  function automatic real tau_fast(input logic emg);
    tau_fast = emg ? TAU_FAST_EMG : TAU_FAST_ECG;
  endfunction

  function automatic real tau_buf(input logic emg);
    tau_buf = emg ? TAU_BUF_EMG : TAU_BUF_ECG;
  endfunction

  // upper edge from the sum of the time constants, and the cascade's own
  // -3 dB frequency
  function automatic real fh_sum_hz(input logic emg);
    fh_sum_hz = 1.0 / (2.0 * PI * (TAU_IN + tau_c(emg) + tau_buf(emg)));
  endfunction

  function automatic real cascade_gain(input real f, input logic emg);
    real w;
    w = 2.0 * PI * f;
    cascade_gain = 1.0 / $sqrt((1.0 + (w * tau_fast(emg)) ** 2) * (1.0 + (w * tau_slow(emg)) ** 2)
                               * (1.0 + (w * tau_buf(emg)) ** 2));
  endfunction

  function automatic real fh_hz(input logic emg);
    real low, high, middle;
    integer i;
    low = 0.1 * fh_sum_hz(emg);
    high = 10.0 * fh_sum_hz(emg);
    for (i = 0; i < 100; i = i + 1) begin
      middle = $sqrt(low * high);
      if (cascade_gain(middle, emg) > 1.0 / $sqrt(2.0))
        low = middle;
      else
        high = middle;
    end
    fh_hz = $sqrt(low * high);
  endfunction

  function automatic real k_s(input logic emg);
    k_s = emg ? K_S_EMG : K_S_ECG;
  endfunction

  // the servo's own pole pair above its unity frequency, from the charge of
  // R_s's gates and well: 1 / (1 + s / (w0 Q) + (s / w0)^2), as re and im
  // of its inverse
  function automatic real servo_pair_re(input real f);
    servo_pair_re = 1.0 - (f / F_SERVO) ** 2;
  endfunction

  function automatic real servo_pair_im(input real f);
    servo_pair_im = f / (F_SERVO * Q_SERVO);
  endfunction

  // servo loop: K_S NG(s) / (s TAU_S) and its pole pair, NG(s) = (G_P + G_J + s C_TOTAL) / (G_P + s CF)
  function automatic real servo_loop_gain(input real f, input logic emg);
    real w;
    w = 2.0 * PI * f;
    servo_loop_gain = k_s(emg) / (w * TAU_S)
                      * $sqrt((G_TOTAL ** 2 + (w * C_TOTAL) ** 2) / (G_P ** 2 + (w * CF) ** 2))
                      / $sqrt(servo_pair_re(f) ** 2 + servo_pair_im(f) ** 2);
  endfunction

  function automatic real servo_unity_hz(input logic emg);
    real low, high, middle;
    integer i;
    low = 1e-9;
    high = 1e6;
    for (i = 0; i < 200; i = i + 1) begin
      middle = $sqrt(low * high);
      if (servo_loop_gain(middle, emg) > 1.0)
        low = middle;
      else
        high = middle;
    end
    servo_unity_hz = $sqrt(low * high);
  endfunction

  function automatic real fl_estimate_hz(input logic emg);
    fl_estimate_hz = k_s(emg) * C_TOTAL / (2.0 * PI * CF * TAU_S);
  endfunction

  function automatic real input_corner_hz();
    input_corner_hz = G_TOTAL / (2.0 * PI * C_TOTAL);
  endfunction

  // whole response against A0: s CF / (G_P + s CF) on the signal, the servo
  // loop with its pole pair P(s) closed around it and the core's poles D(s),
  // which gives s^2 CF TAU_S / ((G_P + s CF) s TAU_S / D(s) + K_S P(s) (G_TOTAL + s C_TOTAL)),
  // then the buffer's pole; both sides are multiplied by 1 / P(s)
  function automatic real relative_gain(input real f, input logic emg);
    real w, a, b, c, d_re, d_im, p_re, p_im, q_re, q_im, den_re, den_im, pd_re, pd_im;
    w = 2.0 * PI * f;
    a = w * tau_fast(emg);
    b = w * tau_slow(emg);
    c = w * tau_buf(emg);
    d_re = 1.0 - a * b;
    d_im = a + b;
    p_re = -w * w * CF * TAU_S;
    p_im = w * G_P * TAU_S;
    q_re = servo_pair_re(f);
    q_im = servo_pair_im(f);
    pd_re = p_re * d_re - p_im * d_im;
    pd_im = p_re * d_im + p_im * d_re;
    den_re = pd_re * q_re - pd_im * q_im + k_s(emg) * G_TOTAL;
    den_im = pd_re * q_im + pd_im * q_re + k_s(emg) * w * C_TOTAL;
    relative_gain = w * w * CF * TAU_S * $sqrt(q_re ** 2 + q_im ** 2) / $sqrt(den_re ** 2 + den_im ** 2)
                    / $sqrt(1.0 + c ** 2);
  endfunction

  // first rise through -3 dB on a 20-per-decade scan, then bisection
  function automatic real fl_hz(input logic emg);
    real low, high, middle;
    integer i, j;
    fl_hz = -1.0;
    low = 1e-6;
    for (i = 0; i < 200 && fl_hz < 0.0; i = i + 1) begin
      high = low * 10.0 ** 0.05;
      if (relative_gain(high, emg) >= 1.0 / $sqrt(2.0)) begin
        for (j = 0; j < 60; j = j + 1) begin
          middle = $sqrt(low * high);
          if (relative_gain(middle, emg) >= 1.0 / $sqrt(2.0))
            high = middle;
          else
            low = middle;
        end
        fl_hz = $sqrt(low * high);
      end
      else
        low = high;
    end
  endfunction

  // matched exponential of a first-order section over one step
  function automatic real decay(input real tau, input real step);
    decay = (tau > 0.0) ? $exp(-step / tau) : 0.0;
  endfunction

  // step response of dx/dt = -pole x + u after one step, u held
  function automatic real hold_gain(input real pole, input real step);
    if (pole * step < 1e-9)
      hold_gain = step;
    else
      hold_gain = (1.0 - $exp(-pole * step)) / pole;
  endfunction

  function real clip(input real value, input real limit);
    clip = (value > limit) ? limit : ((value < -limit) ? -limit : value);
  endfunction

  function real gauss();
    gauss = $dist_normal(seed, 0, 1000000) * 1e-6;
  endfunction

  task automatic rest();
    electrode_p = INP;
    electrode_n = INN;
    charge_p = -CIN * INP;
    charge_n = -CIN * INN;
    otao_ideal = 0.0;
    otao = 0.0;
    out_buffer = 0.0;
    servo = 0.0;
    servo_drive = 0.0;
    servo_in[1] = 0.0;
    servo_in[2] = 0.0;
    servo_out[1] = 0.0;
    servo_out[2] = 0.0;
  endtask

  initial begin
    if (!(CIN > 0.0 && CF > 0.0 && CL_ECG > 0.0 && CL_EMG > 0.0 && CP >= 0.0 && GM_ECG > 0.0 && GM_EMG > 0.0
          && GM_BUF_ECG > 0.0 && GM_BUF_EMG > 0.0 && C_BUF > 0.0 && R_ISO >= 0.0 && R_EL >= 0.0
          && G_P > 0.0 && G_J >= 0.0 && TAU_S > 0.0 && K_S_ECG > 0.0 && K_S_EMG > 0.0 && F_SERVO > 0.0 && Q_SERVO > 0.0
          && DT > 0.0))
      $fatal(1, "%m: a capacitance, conductance, gain or time parameter is not positive");
    $display("%m: A0 %.2f (%.2f dB), f_H %.6g Hz ECG and %.6g Hz EMG (sum estimate %.6g and %.6g Hz), f_L %.6g Hz ECG and %.6g Hz EMG (servo unity %.3f Hz, estimate %.3f Hz, input corner %.3f Hz, in ECG)",
             A0, 20.0 * $log10(A0), fh_hz(1'b0), fh_hz(1'b1), fh_sum_hz(1'b0), fh_sum_hz(1'b1),
             fl_hz(1'b0), fl_hz(1'b1), servo_unity_hz(1'b0), fl_estimate_hz(1'b0), input_corner_hz());

    in_decay[0] = decay(TAU_FAST_ECG, DT);
    in_decay[1] = decay(TAU_FAST_EMG, DT);
    c_decay[0] = decay(TAU_SLOW_ECG, DT);
    c_decay[1] = decay(TAU_SLOW_EMG, DT);
    buf_decay[0] = decay(TAU_BUF_ECG, DT);
    buf_decay[1] = decay(TAU_BUF_EMG, DT);

    // AP floating on G_TOTAL and C_TOTAL, and AN while OTAO is at a rail
    node_decay = $exp(-G_TOTAL * DT / C_TOTAL);
    node_gain = hold_gain(G_TOTAL / C_TOTAL, DT);

    // AN held by the OTA: the pseudo-resistor drains Cf's charge, pole G_P / CF
    feedback_pole = G_P / CF;
    feedback_decay = $exp(-feedback_pole * DT);
    feedback_gain = hold_gain(feedback_pole, DT);

    // servo pole pair, bilinear with its frequency prewarped; a pair above a
    // tenth of the step's rate is passed straight through
    servo_pair = (F_SERVO * DT < 0.1);
    prewarp = servo_pair ? 1.0 / $tan(PI * F_SERVO * DT) : 1.0;
    servo_a[0] = 1.0 + prewarp / Q_SERVO + prewarp ** 2;
    servo_a[1] = 2.0 - 2.0 * prewarp ** 2;
    servo_a[2] = 1.0 - prewarp / Q_SERVO + prewarp ** 2;

    // noise: one-sided densities, white at the step's own bandwidth
    white_sigma[0] = EN_WHITE_ECG / $sqrt(2.0 * DT);
    white_sigma[1] = EN_WHITE_EMG / $sqrt(2.0 * DT);
    flicker_scale[0] = EN_FLICKER_ECG * $sqrt($ln(FLICKER_RATIO));
    flicker_scale[1] = EN_FLICKER_EMG * $sqrt($ln(FLICKER_RATIO));
    junction_scale[0] = EN_JUNCTION_ECG * $sqrt(PI / (2.0 * JUNCTION_CORNER_HZ));
    junction_scale[1] = EN_JUNCTION_EMG * $sqrt(PI / (2.0 * JUNCTION_CORNER_HZ));

    // a slow section is drawn every 2^m steps, at 50 times its corner or
    // faster, and held in between, to save random draws
    for (k = 0; k < FLICKER_SECTIONS; k = k + 1) begin
      flicker_hold[k] = 1;
      while (flicker_hold[k] < 1 << 30
             && 2.0 * flicker_hold[k] * DT * 50.0 * FLICKER_LOWEST_HZ * FLICKER_RATIO ** k <= 1.0)
        flicker_hold[k] = 2 * flicker_hold[k];
      flicker_decay[k] = $exp(-2.0 * PI * FLICKER_LOWEST_HZ * FLICKER_RATIO ** k * DT * flicker_hold[k]);
      flicker_kick[k] = $sqrt(1.0 - flicker_decay[k] ** 2);
    end
    noise_count = 0;
    junction_decay = $exp(-2.0 * PI * JUNCTION_CORNER_HZ * DT);
    junction_kick = $sqrt(1.0 - junction_decay ** 2);

    // noise sections start from their stationary spread
    seed = SEED;
    flicker_total = 0.0;
    for (k = 0; k < FLICKER_SECTIONS; k = k + 1) begin
      flicker[k] = (NOISE != 0) ? gauss() : 0.0;
      flicker_total = flicker_total + flicker[k];
    end
    junction = (NOISE != 0) ? gauss() : 0.0;
    noted = 1'b0;

    // the channel sleeps while it is off, until the supply, bias or range moves
    forever begin
      powered = (VDD >= VDD_MIN) && (IBIAS >= 0.1 * IBIAS_NOMINAL);
      emg_range = (RANGE === 1'b1);
      idd = (VDD >= VDD_MIN) ? (emg_range ? IDD_EMG : IDD_ECG) * IBIAS / IBIAS_NOMINAL : 0.0;

      if (!powered) begin
        rest();
        OUT = 0.0;
        VREF = 0.0;
        @(VDD or IBIAS or RANGE);
      end
      else begin
        if (!noted) begin
          // the core's fast pole lies far above the band and may be shorter than DT
          fastest = (tau_slow(emg_range) < tau_buf(emg_range)) ? tau_slow(emg_range) : tau_buf(emg_range);
          if (DT > 0.25 * fastest)
            $display("%m: note: DT = %g s is above a quarter of the fastest time constant, %g s, whose pole moves by more than 0.3%%",
                     DT, fastest);
          noted = 1'b1;
        end
        VREF = VDD / 2.0;
        headroom = VDD / 2.0 - RAIL_MARGIN;

        // input-referred noise; the holds are powers of two that grow towards
        // the slow sections, so the first section not due ends the draws
        vin_noise = 0.0;
        if (NOISE != 0) begin
          noise_count = noise_count + 1;
          for (k = FLICKER_SECTIONS - 1; k >= 0 && (noise_count & (flicker_hold[k] - 1)) == 0; k = k - 1) begin
            fresh = flicker_decay[k] * flicker[k] + flicker_kick[k] * gauss();
            flicker_total = flicker_total + fresh - flicker[k];
            flicker[k] = fresh;
          end
          if (noise_count >= flicker_hold[0]) begin
            noise_count = 0;
            flicker_total = 0.0;
            for (k = 0; k < FLICKER_SECTIONS; k = k + 1)
              flicker_total = flicker_total + flicker[k];
          end
          junction = junction_decay * junction + junction_kick * gauss();
          vin_noise = flicker_scale[emg_range] * flicker_total + junction_scale[emg_range] * junction
                      + white_sigma[emg_range] * gauss();
        end

        relative_out = clip(out_buffer, headroom);
        OUT = VREF + relative_out;

        // offset that the servo puts at the OTA input; its full
        // differential swing is VDD/2, as servo_range drives it
        offset = -k_s(emg_range) * servo_drive;
        servo = clip(servo + DT / TAU_S * clip(otao, headroom), VDD / 2.0);
        if (servo_pair)
          servo_drive = (servo + 2.0 * servo_in[1] + servo_in[2]
                         - servo_a[1] * servo_out[1] - servo_a[2] * servo_out[2]) / servo_a[0];
        else
          servo_drive = servo;
        servo_in[2] = servo_in[1];
        servo_in[1] = servo;
        servo_out[2] = servo_out[1];
        servo_out[1] = servo_drive;

        // AP and AN; charge = C_TOTAL v - CIN electrode, less CF otao on AN
        ap = (charge_p + CIN * electrode_p) / C_TOTAL;
        an = ap + offset;
        candidate = (C_TOTAL * an - CIN * electrode_n - charge_n) / CF;
        if (candidate > headroom || candidate < -headroom) begin
          // OTAO at a rail: AN floats and relaxes like AP
          otao_ideal = clip(candidate, headroom);
          an = (charge_n + CIN * electrode_n + CF * otao_ideal) / C_TOTAL;
          charge_n = node_decay * charge_n
                     + node_gain * (G_P * otao_ideal - G_TOTAL / C_TOTAL * (CIN * electrode_n + CF * otao_ideal));
        end
        else begin
          otao_ideal = candidate;
          charge_n = feedback_decay * charge_n
                     + feedback_gain * ((feedback_pole * C_TOTAL - G_TOTAL) * an - feedback_pole * CIN * electrode_n);
        end
        charge_p = node_decay * charge_p - node_gain * G_TOTAL / C_TOTAL * CIN * electrode_p;

        // upper poles: the core's fast pole on the inputs, its slow pole on OTAO
        out_buffer = buf_decay[emg_range] * out_buffer + (1.0 - buf_decay[emg_range]) * otao;
        otao = c_decay[emg_range] * otao + (1.0 - c_decay[emg_range]) * otao_ideal;
        electrode_p = in_decay[emg_range] * electrode_p + (1.0 - in_decay[emg_range]) * (INP + vin_noise);
        electrode_n = in_decay[emg_range] * electrode_n + (1.0 - in_decay[emg_range]) * INN;

        #(DT * 1e9);
      end
    end
  end

endmodule
