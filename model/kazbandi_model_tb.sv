// -----------------------------------------------------------------------------
// kazbandi_model_tb.sv    Sweep of the Kazbandi model over code and frequency
// -----------------------------------------------------------------------------

module kazbandi_model_tb;

    // fitted parameters of this corner, written by check.tcl
    `include "kazbandi_params.svh"

    localparam real F_START = 2.2e9;
    localparam real F_STEP  = 5e6;
    localparam int  POINTS  = 101;

    logic [1:0] code;
    real        freq_hz;
    real        s21_db;
    real        nf_db;

    kazbandi_model #(
        .TEMP_K     (TEMP_K),
        .F_IN       (F_IN),
        .Q_IN       (Q_IN),
        .R_IN       (R_IN),
        .C_IN       (C_IN),
        .GM         (GM),
        .F0_0       (F0_0),
        .F0_1       (F0_1),
        .F0_2       (F0_2),
        .F0_3       (F0_3),
        .Q_L_0      (Q_L_0),
        .Q_L_1      (Q_L_1),
        .Q_L_2      (Q_L_2),
        .Q_L_3      (Q_L_3),
        .RP_0       (RP_0),
        .RP_1       (RP_1),
        .RP_2       (RP_2),
        .RP_3       (RP_3),
        .AV         (AV),
        .R_LOSS     (R_LOSS),
        .GAMMA_DEV  (GAMMA_DEV),
        .GAMMA_REST (GAMMA_REST),
        .VN2_BUF    (VN2_BUF)
    ) dut (
        .code    (code),
        .freq_hz (freq_hz),
        .s21_db  (s21_db),
        .nf_db   (nf_db)
    );

    string path;
    int    file;

    initial begin
        if (!$value$plusargs("out=%s", path)) begin
            $display("kazbandi_model_tb: no +out=FILE given");
            $fatal(1);
        end
        file = $fopen(path, "w");
        if (file == 0) begin
            $display("kazbandi_model_tb: cannot write %s", path);
            $fatal(1);
        end

        $fdisplay(file, "code freq_hz s21_db nf_db");
        for (int c = 0; c < 4; c++) begin
            for (int i = 0; i < POINTS; i++) begin
                code    = c[1:0];
                freq_hz = F_START + i * F_STEP;
                #1;
                $fdisplay(file, "%0d %0.1f %0.6f %0.6f", code, freq_hz, s21_db, nf_db);
            end
        end
        $fclose(file);
        $finish;
    end

endmodule
