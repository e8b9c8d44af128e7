`timescale 1ns / 1ps

module tb_exg_channel;

  localparam real PI = 3.14159265358979;
  localparam real VDD_NOMINAL = 0.6;
  localparam real IBIAS_NOMINAL = 5e-9;
  localparam real SIGNAL = 1e-3;
  localparam real EDGE_DB = -3.0103;

  // each range steps at a tenth of its fastest time constant in the band,
  // the core's slow pole or the buffer's. The high-pass needs seconds of
  // signal, so it runs at 20 us, which moves the upper poles only.
  localparam real DT_ECG = 2e-6;
  localparam real DT_EMG = 0.5e-6;
  localparam real DT_SLOW = 20e-6;

  localparam integer ECG = 0;
  localparam integer EMG = 1;
  localparam integer SLOW = 2;

  real inp, inn, ibias, off;
  real vdd[0:2];
  logic range_select[0:2];
  real out[0:2], vref[0:2];
  real reference_out, reference_vref;
  integer failures, checks;

  exg_channel #(.DT(DT_ECG), .NOISE(0)) dut_ecg (
    .INP(inp), .INN(inn), .OUT(out[ECG]), .VREF(vref[ECG]),
    .RANGE(range_select[ECG]), .VDD(vdd[ECG]), .IBIAS(ibias));

  exg_channel #(.DT(DT_EMG), .NOISE(0)) dut_emg (
    .INP(inp), .INN(inn), .OUT(out[EMG]), .VREF(vref[EMG]),
    .RANGE(range_select[EMG]), .VDD(vdd[EMG]), .IBIAS(ibias));

  exg_channel #(.DT(DT_SLOW), .NOISE(0)) dut_slow (
    .INP(inp), .INN(inn), .OUT(out[SLOW]), .VREF(vref[SLOW]),
    .RANGE(range_select[SLOW]), .VDD(vdd[SLOW]), .IBIAS(ibias));

  // Never powered. It carries the model's own parameters and functions, which
  // the checks take as expected values, so that a bench can break a channel's
  // parameter and see a check fail.
  exg_channel #(.DT(1.0), .NOISE(0)) reference (
    .INP(off), .INN(off), .OUT(reference_out), .VREF(reference_vref),
    .RANGE(1'b0), .VDD(off), .IBIAS(off));

  function automatic real step_of(input integer channel);
    step_of = (channel == ECG) ? DT_ECG : ((channel == EMG) ? DT_EMG : DT_SLOW);
  endfunction

  function automatic logic broken(input real value);
    broken = (value != value) || value > 10.0 || value < -10.0;
  endfunction

  task automatic check(input string name, input logic ok, input string detail);
    checks = checks + 1;
    if (ok)
      $display("PASS %s: %s", name, detail);
    else begin
      $display("FAIL %s: %s", name, detail);
      failures = failures + 1;
    end
  endtask

  task automatic drive(input real difference);
    inp = VDD_NOMINAL / 2.0 + difference / 2.0;
    inn = VDD_NOMINAL / 2.0 - difference / 2.0;
  endtask

  // every channel off, then this one on from rest; the tb acts half a step
  // after each of the channel's own steps
  task automatic start(input integer channel, input logic emg);
    vdd[ECG] = 0.0;
    vdd[EMG] = 0.0;
    vdd[SLOW] = 0.0;
    range_select[channel] = emg;
    drive(0.0);
    #(1000.0);
    vdd[channel] = VDD_NOMINAL;
    #(step_of(channel) * 0.5e9);
  endtask

  // amplitude of a sine of SIGNAL at the output, over whole cycles after
  // the settling time, relative to A0 SIGNAL, in dB
  task automatic sine_gain(input integer channel, input logic emg, input real frequency,
                           input real settle, input integer cycles, output real gain_db);
    real step, t, y, phase, sine, cosine, sum, sum_sin, sum_cos, ref_sin, ref_cos, amplitude;
    integer lead, window, i;
    step = step_of(channel);
    lead = $rtoi(settle / step);
    window = $rtoi(cycles / (frequency * step) + 0.5);
    sum = 0.0;
    sum_sin = 0.0;
    sum_cos = 0.0;
    ref_sin = 0.0;
    ref_cos = 0.0;
    start(channel, emg);
    for (i = 0; i < lead + window; i = i + 1) begin
      t = (i + 0.5) * step;
      phase = 2.0 * PI * frequency * t;
      sine = $sin(phase);
      drive(SIGNAL * sine);
      if (i >= lead) begin
        cosine = $cos(phase);
        y = out[channel] - vref[channel];
        sum = sum + y;
        sum_sin = sum_sin + y * sine;
        sum_cos = sum_cos + y * cosine;
        ref_sin = ref_sin + sine;
        ref_cos = ref_cos + cosine;
      end
      #(step * 1e9);
    end
    sum_sin = sum_sin - sum / window * ref_sin;
    sum_cos = sum_cos - sum / window * ref_cos;
    amplitude = 2.0 * $sqrt(sum_sin ** 2 + sum_cos ** 2) / window;
    gain_db = 20.0 * $log10(amplitude / (SIGNAL * reference.A0));
    drive(0.0);
  endtask

  // -3 dB point from two sines either side, interpolated in dB over log f
  task automatic find_edge(input integer channel, input logic emg, input real expected,
                      input real settle, input integer cycles, output real measured);
    real low, high, gain_low, gain_high;
    low = 0.95 * expected;
    high = 1.05 * expected;
    sine_gain(channel, emg, low, settle, cycles, gain_low);
    sine_gain(channel, emg, high, settle, cycles, gain_high);
    if (gain_high == gain_low)
      measured = -1.0;
    else
      measured = low * (high / low) ** ((EDGE_DB - gain_low) / (gain_high - gain_low));
    $display("  %0s at %.4g Hz: %.3f dB, at %.4g Hz: %.3f dB", emg ? "EMG" : "ECG",
             low, gain_low, high, gain_high);
  endtask

  task automatic check_edge(input string name, input real measured, input real expected);
    check(name, measured > 0.0 && $abs(measured / expected - 1.0) < 0.05,
          $sformatf("%.4g Hz measured, %.4g Hz from the model's function, limit 5%%", measured, expected));
  endtask

  // time step against the range's fastest time constant
  task automatic check_step(input integer channel, input logic emg);
    real fastest;
    fastest = reference.tau_slow(emg);
    if (reference.tau_buf(emg) < fastest)
      fastest = reference.tau_buf(emg);
    check($sformatf("time_step_%0s", emg ? "emg" : "ecg"), step_of(channel) <= 0.1 * fastest + 1e-15,
          $sformatf("DT %.3g us against the fastest time constant %.3g us", step_of(channel) * 1e6,
                    fastest * 1e6));
  endtask

  // last time OUT is outside 1 mV of VREF, over the window after a RANGE flip
  task automatic range_flip(input integer channel, input logic from_emg, input real frequency,
                            input integer cycles, input real window, output real settled,
                            output logic finite);
    real step, t;
    integer i, lead, count;
    step = step_of(channel);
    lead = $rtoi(cycles / (frequency * step) + 0.5);
    count = $rtoi(window / step);
    settled = 0.0;
    finite = 1'b1;
    start(channel, from_emg);
    for (i = 0; i < lead; i = i + 1) begin
      drive(SIGNAL * $sin(2.0 * PI * frequency * (i + 0.5) * step));
      #(step * 1e9);
    end
    drive(0.0);
    range_select[channel] = !from_emg;
    for (i = 0; i < count; i = i + 1) begin
      #(step * 1e9);
      t = (i + 1) * step;
      if (broken(out[channel]))
        finite = 1'b0;
      if ($abs(out[channel] - vref[channel]) > 1e-3)
        settled = t;
    end
  endtask

  real gain_db, measured, expected, settled, peak;
  logic quiet, finite;
  integer i;

  initial begin
    failures = 0;
    checks = 0;
    off = 0.0;
    ibias = IBIAS_NOMINAL;
    vdd[ECG] = 0.0;
    vdd[EMG] = 0.0;
    vdd[SLOW] = 0.0;
    range_select[ECG] = 1'b0;
    range_select[EMG] = 1'b1;
    range_select[SLOW] = 1'b0;
    drive(0.0);
    #(1000.0);

    check_step(ECG, 1'b0);
    check_step(EMG, 1'b1);

    // power-up: 1 ms supply ramp from 0, no input
    quiet = 1'b1;
    finite = 1'b1;
    peak = 0.0;
    range_select[ECG] = 1'b0;
    for (i = 0; i < 1500; i = i + 1) begin
      vdd[ECG] = (i < 500) ? VDD_NOMINAL * i / 500.0 : VDD_NOMINAL;
      #(DT_ECG * 1e9);
      if (vdd[ECG] < reference.VDD_MIN && (out[ECG] != 0.0 || vref[ECG] != 0.0 || dut_ecg.idd != 0.0))
        quiet = 1'b0;
      if (broken(out[ECG]) || broken(vref[ECG]))
        finite = 1'b0;
      if (vdd[ECG] >= reference.VDD_MIN && $abs(out[ECG] - vref[ECG]) > peak)
        peak = $abs(out[ECG] - vref[ECG]);
    end
    check("off_below_vdd_min", quiet, "OUT, VREF and idd are 0 while VDD is below VDD_MIN");
    check("power_up_finite", finite, "OUT and VREF are finite through the ramp");
    check("power_up_rest", peak < 1e-3 && $abs(vref[ECG] - VDD_NOMINAL / 2.0) < 1e-9,
          $sformatf("OUT within %.3g mV of VREF, VREF %.4f V", peak * 1e3, vref[ECG]));
    check("idd_ecg", $abs(dut_ecg.idd / reference.IDD_ECG - 1.0) < 1e-9,
          $sformatf("%.4g nA at IBIAS = 5 nA", dut_ecg.idd * 1e9));

    // bias below a tenth of nominal turns the channel off
    ibias = 0.4e-9;
    #(10.0 * DT_ECG * 1e9);
    check("off_without_bias", out[ECG] == 0.0 && vref[ECG] == 0.0,
          $sformatf("OUT %.3g V, VREF %.3g V at IBIAS = 0.4 nA", out[ECG], vref[ECG]));
    ibias = IBIAS_NOMINAL;

    // midband gain at 40 Hz
    expected = 20.0 * $log10(reference.CIN / reference.CF);
    sine_gain(ECG, 1'b0, 40.0, 0.1, 8, gain_db);
    check("gain_ecg", $abs(gain_db) < 0.2,
          $sformatf("%.3f dB at 40 Hz, 20 log10(CIN/CF) = %.3f dB, limit 0.2 dB", gain_db + expected, expected));
    sine_gain(EMG, 1'b1, 40.0, 0.1, 8, gain_db);
    check("gain_emg", $abs(gain_db) < 0.2,
          $sformatf("%.3f dB at 40 Hz, 20 log10(CIN/CF) = %.3f dB, limit 0.2 dB", gain_db + expected, expected));

    // upper edge
    expected = reference.fh_hz(1'b0);
    find_edge(ECG, 1'b0, expected, 20.0 / expected, 40, measured);
    check_edge("fh_ecg", measured, expected);
    expected = reference.fh_hz(1'b1);
    find_edge(EMG, 1'b1, expected, 20.0 / expected, 40, measured);
    check_edge("fh_emg", measured, expected);

    // high-pass: 5 s for the servo loop to settle, then two whole cycles
    expected = reference.fl_hz(1'b0);
    find_edge(SLOW, 1'b0, expected, 5.0, 2, measured);
    check_edge("fl_ecg", measured, expected);
    expected = reference.fl_hz(1'b1);
    find_edge(SLOW, 1'b1, expected, 5.0, 2, measured);
    check_edge("fl_emg", measured, expected);

    // RANGE flips after four cycles at 40 Hz, the input held from there; both
    // ways on the 2 us channel, which is fine enough for settling in EMG too
    range_flip(ECG, 1'b0, 40.0, 4, 0.2, settled, finite);
    check("range_to_emg", finite && settled <= 10e-3,
          $sformatf("OUT within 1 mV of VREF %.3g ms after the flip (limit 10 ms, watched for 0.2 s)",
                    settled * 1e3));
    check("idd_emg", $abs(dut_ecg.idd / reference.IDD_EMG - 1.0) < 1e-9,
          $sformatf("%.4g nA after the flip", dut_ecg.idd * 1e9));
    range_flip(ECG, 1'b1, 40.0, 4, 0.2, settled, finite);
    check("range_to_ecg", finite && settled <= 10e-3,
          $sformatf("OUT within 1 mV of VREF %.3g ms after the flip (limit 10 ms, watched for 0.2 s)",
                    settled * 1e3));

    vdd[ECG] = 0.0;
    vdd[EMG] = 0.0;
    vdd[SLOW] = 0.0;
    if (failures > 0)
      $fatal(1, "FAIL %0d of %0d checks", failures, checks);
    $display("PASS all %0d checks", checks);
    $finish;
  end

endmodule
