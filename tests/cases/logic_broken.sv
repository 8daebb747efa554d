module chril_logic_tb;
    initial begin
        $display("checks = 0")
    end
endmodule
