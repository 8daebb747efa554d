module chril_control_reset_tb;
  initial begin
    $display("unknown_outputs 0")
  end
endmodule
