`timescale 1ns / 1ps

// the channels' CF doubled against the model's own, so the gain falls 6 dB
module tb_broken_cf;
  tb_exg_channel bench ();
  defparam bench.dut_ecg.CF = 0.8e-12;
  defparam bench.dut_emg.CF = 0.8e-12;
  defparam bench.dut_slow.CF = 0.8e-12;
endmodule
