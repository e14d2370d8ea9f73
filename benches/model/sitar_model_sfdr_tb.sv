// Model sweep: coherent tones at 10 GS/s, held samples written per tone
`timescale 1ps / 1fs

module sitar_model_sfdr_tb;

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

  localparam real PI = 3.14159265358979;
  localparam real VCM = 3.0;

  real inp = VCM, inn = VCM, ckp = VCM, ckn = VCM;
  real outp, outn;
  logic en_bias = 1'b0, en_clk = 1'b0;
  real frequency = 0.0, phase_time = 0.0;

  sitar_model #(
      .GAIN(GAIN), .C3(C3), .BW_GHZ(BW_GHZ), .KD(KD), .APERTURE_PS(APERTURE_PS), .FT(FT),
      .TAU_W_NS(TAU_W_NS)
  ) model (
      .inp(inp), .inn(inn), .ckp(ckp), .ckn(ckn),
      .en_bias(en_bias), .en_clk(en_clk), .outp(outp), .outn(outn)
  );

  // tone and clock on a 0.25 ps grid; track from 10 to 60 ps of each period
  always #0.25 begin
    inp = VCM + 0.5 * AMPLITUDE * $sin(2.0 * PI * frequency * ($realtime - phase_time) * 1.0e-12);
    inn = 2.0 * VCM - inp;
    if ($realtime - PERIOD_PS * $floor($realtime / PERIOD_PS) >= 10.0 &&
        $realtime - PERIOD_PS * $floor($realtime / PERIOD_PS) < 60.0) begin
      ckp = VCM + 0.15;
      ckn = VCM - 0.15;
    end else begin
      ckp = VCM - 0.15;
      ckn = VCM + 0.15;
    end
  end

  integer tones, reads, status, cycles, samples, index;
  real start;

  initial begin
    tones = $fopen("tones.txt", "r");
    reads = $fopen("model_reads.txt", "w");
    if (tones == 0 || reads == 0) begin
      $display("error: cannot open tones.txt or model_reads.txt");
      $finish(1);
    end

    // wake, then settle well past the gain's rise
    #1000 en_bias = 1'b1;
    #10000 en_clk = 1'b1;
    #(12.0 * TAU_W_NS * 1.0e3);

    status = $fscanf(tones, "%d %d\n", cycles, samples);
    while (status == 2) begin
      start = PERIOD_PS * ($floor($realtime / PERIOD_PS) + 10.0);
      frequency = cycles * 1.0e12 / (samples * PERIOD_PS);
      phase_time = start;
      #(start + READ_PS - $realtime);
      for (index = 0; index < samples; index = index + 1) begin
        $fdisplay(reads, "%0d %0d %0d %.9e", cycles, samples, index, outp - outn);
        #(PERIOD_PS);
      end
      status = $fscanf(tones, "%d %d\n", cycles, samples);
    end

    $fclose(reads);
    $finish;
  end

endmodule
