// apb3 write: setup phase, access phase; signals change 1 ps after an edge of clk
    task apb_write(input [3:0] a, input [7:0] d);
        begin
            @(posedge clk); #1;
            psel = 1'b1; penable = 1'b0; pwrite = 1'b1; paddr = a; pwdata = d;
            @(posedge clk); #1;
            penable = 1'b1;
            #1;
            n_writes = n_writes + 1;
            if (pslverr) begin
                n_refused = n_refused + 1;
                $display("%m: ERROR write %h <- %h refused (pslverr)", a, d);
            end else if (a == 4'h0) begin
                ctrl_val = d;
            end
            @(posedge clk); #1;
            psel = 1'b0; penable = 1'b0; pwrite = 1'b0;
        end
    endtask

    task apb_read(input [3:0] a, output [7:0] d);
        begin
            @(posedge clk); #1;
            psel = 1'b1; penable = 1'b0; pwrite = 1'b0; paddr = a;
            @(posedge clk); #1;
            penable = 1'b1;
            #1;
            d = prdata;
            @(posedge clk); #1;
            psel = 1'b0; penable = 1'b0;
        end
    endtask
