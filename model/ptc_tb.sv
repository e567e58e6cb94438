// midcol photon transfer testbench

module ptc_tb;
    real pixel_v;
    real charge_e;
    int  column;
    real out_v;

    midcol_model dut (.pixel_v(pixel_v), .charge_e(charge_e), .column(column), .out_v(out_v));

    // Push every drawn charge through the model and write its output
    initial begin
        string frames_path;
        string out_path;
        int    frames_file;
        int    out_file;
        int    level;
        int    frame;
        int    count;
        int    reads;
        if (!$value$plusargs("frames=%s", frames_path) || !$value$plusargs("out=%s", out_path)) begin
            $display("ptc_tb: give +frames=FILE and +out=FILE");
            $fatal(1);
        end
        frames_file = $fopen(frames_path, "r");
        out_file = $fopen(out_path, "w");
        if (frames_file == 0 || out_file == 0) begin
            $display("ptc_tb: cannot open %s or %s", frames_path, out_path);
            $fatal(1);
        end
        pixel_v = 0.0;
        charge_e = 0.0;
        column = 0;
        #1;
        reads = 0;
        $fdisplay(out_file, "frame level column frame_index output_v");
        while (!$feof(frames_file)) begin
            count = $fscanf(frames_file, "%d %d %d %f\n", level, column, frame, charge_e);
            if (count != 4) begin
                $display("ptc_tb: cannot parse line %0d of %s", reads + 1, frames_path);
                $fatal(1);
            end
            #1;
            $fdisplay(out_file, "frame %0d %0d %0d %.12e", level, column, frame, out_v);
            reads++;
        end
        $fclose(frames_file);
        $fclose(out_file);
        $display("ptc_tb: %0d frames read", reads);
        $finish;
    end
endmodule
