`timescale 1ns / 1ps

module tb_sweep;
  parameter real DT = 1e-6;

  real frequency;
  real amplitude;
  real settle;
  real window;
  real interval;
  real supply;
  integer selected;
  integer count;
  integer index;

  real inp;
  real inn;
  real out;
  real vref;
  real ibias;
  real vdd;
  logic range_pin;
  real drive;

  exg_channel #(
`include "params.svh"
    , .NOISE(0)
    , .DT(DT)
  ) dut (
    .INP(inp),
    .INN(inn),
    .OUT(out),
    .VREF(vref),
    .RANGE(range_pin),
    .VDD(vdd),
    .IBIAS(ibias)
  );

  // settings
  initial begin
    if (!$value$plusargs("frequency=%f", frequency)) $fatal(1, "no +frequency");
    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude");
    if (!$value$plusargs("settle=%f", settle)) $fatal(1, "no +settle");
    if (!$value$plusargs("window=%f", window)) $fatal(1, "no +window");
    if (!$value$plusargs("samples=%d", count)) $fatal(1, "no +samples");
    if (!$value$plusargs("vdd=%f", supply)) $fatal(1, "no +vdd");
    if (!$value$plusargs("range=%d", selected)) $fatal(1, "no +range");
    if (frequency <= 0.0 || count < 8 || window <= 0.0) $fatal(1, "bad sweep settings");
    vdd = supply;
    ibias = 5e-9;
    range_pin = selected != 0;
    inp = supply / 2.0;
    inn = supply / 2.0;
  end

  // differential sine about mid-supply, updated at the model's step
  always #(DT * 1e9) begin
    drive = amplitude / 2.0 * $sin(2.0 * 3.14159265358979 * frequency * $realtime * 1e-9);
    inp = supply / 2.0 + drive;
    inn = supply / 2.0 - drive;
  end

  // samples over the window after settling
  initial begin
    interval = window / count;
    #(settle * 1e9);
    for (index = 0; index < count; index = index + 1) begin
      $display("sample %.12e %.12e", $realtime * 1e-9, out - vref);
      #(interval * 1e9);
    end
    $finish;
  end
endmodule
