// Check bookkeeping shared by the testbenches: each counts its passed and failed checks and prints a failure with
// its time; the testbench declares int passed and int failed before it includes this.
task automatic check(input string name, input bit condition);
  if (condition) begin
    passed++;
  end else begin
    failed++;
    $display("FAIL %s at %0t ps", name, $time);
  end
endtask
