`timescale 1ns/1ps

// Column model replay bench

module column_model_tb;

    localparam int CONTROLS = 24;
    localparam int ROWS = 16;
    localparam int COLUMNS = 2;

    // Pins in the column's port order: WL0..WL15 PRE_B RSEL_B0 RSEL_B1 WE WSEL0 WSEL1 DIN SAE
    logic [CONTROLS-1:0] pins;
    wire DOUT;

    column_model dut (
        .WL0(pins[0]), .WL1(pins[1]), .WL2(pins[2]), .WL3(pins[3]),
        .WL4(pins[4]), .WL5(pins[5]), .WL6(pins[6]), .WL7(pins[7]),
        .WL8(pins[8]), .WL9(pins[9]), .WL10(pins[10]), .WL11(pins[11]),
        .WL12(pins[12]), .WL13(pins[13]), .WL14(pins[14]), .WL15(pins[15]),
        .PRE_B(pins[16]), .RSEL_B0(pins[17]), .RSEL_B1(pins[18]), .WE(pins[19]),
        .WSEL0(pins[20]), .WSEL1(pins[21]), .DIN(pins[22]), .SAE(pins[23]),
        .DOUT(DOUT), .VDD(1'b1), .VSS(1'b0)
    );

    string cells_file, events_file, drops_file, line;
    integer file, fields, pin, level, count, loaded;
    real at_ns, stop_ns;

    // Print every DOUT change, and the split at each SAE rise
    always @(DOUT)
        $display("dout %0.4f %b", $realtime, DOUT);

    always @(dut.sensed)
        $display("split %0.4f %0.6e", $realtime, dut.sae_split_v);

    // Next line of a file that is neither blank nor a # comment, or "" at its end
    function automatic string next_line(input integer file);
        string line;
        while (!$feof(file)) begin
            line = "";
            if ($fgets(line, file) == 0)
                break;
            while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == " "))
                line = line.substr(0, line.len() - 2);
            if (line.len() > 0 && line[0] != "#")
                return line;
        end
        return "";
    endfunction

    // Load the stored bits: row column bit, a line each
    task automatic load_cells();
        integer file, fields, row, column, value, count;
        string line;
        file = $fopen(cells_file, "r");
        if (file == 0)
            $fatal(1, "column_model_tb: cannot open %s", cells_file);
        count = 0;
        for (line = next_line(file); line != ""; line = next_line(file)) begin
            fields = $sscanf(line, "%d %d %d", row, column, value);
            if (fields != 3 || row < 0 || row >= ROWS || column < 0 || column >= COLUMNS
                || (value != 0 && value != 1))
                $fatal(1, "column_model_tb: %s: bad line '%s'", cells_file, line);
            dut.preset(row, column, value[0]);
            count++;
        end
        $fclose(file);
        if (count != ROWS * COLUMNS)
            $fatal(1, "column_model_tb: %s holds %0d cells, not %0d", cells_file, count,
                   ROWS * COLUMNS);
    endtask

    // Apply the line drops, if any: time_ns side volts, a line each, in time
    // order, side 0 being SL and 1 SLB
    initial begin : drops
        integer file, fields, side, count;
        real at_ns, step;
        string line;
        if (!$value$plusargs("drops=%s", drops_file))
            disable drops;
        file = $fopen(drops_file, "r");
        if (file == 0)
            $fatal(1, "column_model_tb: cannot open %s", drops_file);
        count = 0;
        for (line = next_line(file); line != ""; line = next_line(file)) begin
            fields = $sscanf(line, "%f %d %f", at_ns, side, step);
            if (fields != 3 || (side != 0 && side != 1) || !(step > 0.0))
                $fatal(1, "column_model_tb: %s: bad line '%s'", drops_file, line);
            if (at_ns <= $realtime)
                $fatal(1, "column_model_tb: %s: '%s' is not later than the line before",
                       drops_file, line);
            #(at_ns - $realtime);
            dut.drop(side, step);
            count++;
        end
        $fclose(file);
        $display("drops %0d", count);
    end

    initial begin
        if (!$value$plusargs("cells=%s", cells_file))
            $fatal(1, "column_model_tb: no +cells= file");
        if (!$value$plusargs("events=%s", events_file))
            $fatal(1, "column_model_tb: no +events= file");
        if (!$value$plusargs("stop_ns=%f", stop_ns))
            $fatal(1, "column_model_tb: no +stop_ns= plusarg");

        // Replay the pin edges: time_ns pin level, a line each, in time order. The
        // pins stay unknown until their first line, which sets their level at time
        // zero. The cells are loaded once every pin has its level, since the model
        // takes a cell whose pins might write it as unknown.
        file = $fopen(events_file, "r");
        if (file == 0)
            $fatal(1, "column_model_tb: cannot open %s", events_file);
        count = 0;
        loaded = 0;
        for (line = next_line(file); line != ""; line = next_line(file)) begin
            fields = $sscanf(line, "%f %d %d", at_ns, pin, level);
            if (fields != 3 || pin < 0 || pin >= CONTROLS || (level != 0 && level != 1))
                $fatal(1, "column_model_tb: %s: bad line '%s'", events_file, line);
            if (at_ns < $realtime)
                $fatal(1, "column_model_tb: %s: '%s' goes back in time", events_file, line);
            if (at_ns > 0.0 && !loaded) begin
                load_cells();
                loaded = 1;
            end
            #(at_ns - $realtime);
            pins[pin] = level[0];
            count++;
        end
        $fclose(file);
        if (!loaded)
            load_cells();
        if ($isunknown(pins))
            $fatal(1, "column_model_tb: %s leaves pins %b unknown", events_file, pins);
        $display("events %0d", count);

        #(stop_ns - $realtime);
        $finish;
    end

endmodule
