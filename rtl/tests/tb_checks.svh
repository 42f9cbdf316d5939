// a bench's check, its group line and its xorshift stream; the bench declares checks, failures and rng (its seed)
    task automatic check(input string what, input bit ok);
        checks++;
        if (!ok) begin
            failures++;
            if (failures < 20) $display("  FAIL %s", what);
        end
    endtask

    function automatic int unsigned rand32();
        rng ^= rng << 13;
        rng ^= rng >> 17;
        rng ^= rng << 5;
        return rng;
    endfunction

    task automatic group(input string name, input int c0, input int f0);
        $display("%-60s checks %5d  failures %0d", name, checks - c0, failures - f0);
    endtask
