// Model replay of the model bench's clocked run, one held read per period
`timescale 1ps / 1fs

module sitar_model_clocked_tb;

  parameter real GAIN = 0.93;
  parameter real C3 = -0.7;
  parameter real BW_GHZ = 30.0;
  parameter real KD = 0.0;
  parameter real APERTURE_PS = 0.0;
  parameter real FT = 0.005;
  parameter real TAU_W_NS = 3.8;
  parameter real AMPLITUDE = 0.15;      // V peak, differential at the pins
  parameter real PERIOD_PS = 100.0;
  parameter real READ_PS = 109.0;       // 49 ps after the hold edge at 60 ps
  parameter real BIAS_PS = 500.0;
  parameter real CLOCK_PS = 10500.0;
  parameter real FIRST_GHZ = 3.59375;
  parameter real SECOND_GHZ = 4.53125;
  parameter real SWITCH_PS = 44800.0;
  parameter real QUIET_PS = 52303.4;
  parameter real STOP_PS = 60450.0;

  localparam real PI = 3.14159265358979;
  localparam real VCM = 3.0;
  localparam integer CORNERS = 1024;

  real inp = VCM, inn = VCM, ckp = VCM, ckn = VCM;
  real outp, outn;
  logic en_bias = 1'b0, en_clk = 1'b0;

  real corner_time[0:CORNERS-1];
  real corner_level[0:CORNERS-1];
  integer corner_count = 0, corner = 0;
  real now, level, staircase;

  sitar_model #(
      .GAIN(GAIN), .C3(C3), .BW_GHZ(BW_GHZ), .KD(KD), .APERTURE_PS(APERTURE_PS), .FT(FT),
      .TAU_W_NS(TAU_W_NS)
  ) model (
      .inp(inp), .inn(inn), .ckp(ckp), .ckn(ckn),
      .en_bias(en_bias), .en_clk(en_clk), .outp(outp), .outn(outn)
  );

  // stimulus as the deck's sources give it
  always #0.25 begin
    now = $realtime;
    if (now < SWITCH_PS) level = AMPLITUDE * $sin(2.0 * PI * FIRST_GHZ * now * 1.0e-3);
    else if (now < QUIET_PS) level = AMPLITUDE * $sin(2.0 * PI * SECOND_GHZ * (now - SWITCH_PS) * 1.0e-3);
    else level = 0.0;

    while (corner + 1 < corner_count && corner_time[corner + 1] <= now) corner = corner + 1;
    if (corner + 1 < corner_count)
      staircase = corner_level[corner] + (corner_level[corner + 1] - corner_level[corner])
                  * (now - corner_time[corner]) / (corner_time[corner + 1] - corner_time[corner]);
    else if (corner_count > 0) staircase = corner_level[corner_count - 1];
    else staircase = 0.0;

    inp = VCM + 0.5 * (level + staircase);
    inn = VCM - 0.5 * (level + staircase);

    if (now - PERIOD_PS * $floor(now / PERIOD_PS) >= 10.0 &&
        now - PERIOD_PS * $floor(now / PERIOD_PS) < 60.0) begin
      ckp = VCM + 0.15;
      ckn = VCM - 0.15;
    end else begin
      ckp = VCM - 0.15;
      ckn = VCM + 0.15;
    end
  end

  integer points, reads, status, period;
  real time_ps, value;

  initial begin
    points = $fopen("staircase.txt", "r");
    reads = $fopen("clocked_reads.txt", "w");
    if (points == 0 || reads == 0) begin
      $display("error: cannot open staircase.txt or clocked_reads.txt");
      $finish(1);
    end

    // staircase corners, time in ps and differential level in V
    status = $fscanf(points, "%f %f\n", time_ps, value);
    while (status == 2) begin
      if (corner_count == CORNERS) begin
        $display("error: more than %0d staircase corners", CORNERS);
        $finish(1);
      end
      corner_time[corner_count] = time_ps;
      corner_level[corner_count] = value;
      corner_count = corner_count + 1;
      status = $fscanf(points, "%f %f\n", time_ps, value);
    end
    if (!$feof(points)) begin
      $display("error: unreadable line in staircase.txt");
      $finish(1);
    end
  end

  initial begin
    #(BIAS_PS) en_bias = 1'b1;
    #(CLOCK_PS - BIAS_PS) en_clk = 1'b1;
  end

  initial begin
    #(READ_PS);
    for (period = 0; READ_PS + period * PERIOD_PS <= STOP_PS; period = period + 1) begin
      $fdisplay(reads, "%0d %.9e", period, outp - outn);
      #(PERIOD_PS);
    end
    $fclose(reads);
    $finish;
  end

endmodule
