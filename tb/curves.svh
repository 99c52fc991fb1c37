// Reads tests/cases/ring_curves.txt into curve_mhz[] and curve_name[];
// '#' lines are comments, 'curve NAME' starts a curve, 'CODE MHZ' follows.
localparam int MAX_CURVES = 256;
real   curve_mhz [0:MAX_CURVES*64-1];
string curve_name [0:MAX_CURVES-1];
int    n_curves = 0;

task automatic read_curves(input string path);
  int fd, n, c;
  int seen [0:MAX_CURVES-1];
  real f;
  string line, word;
  fd = $fopen(path, "r");
  if (fd == 0) begin
    $display("bench: cannot open %s", path);
    $fatal(1);
  end
  while ($fgets(line, fd)) begin
    if (line.len() == 0 || line[0] == "#" || line[0] == "\n") continue;
    if (line.substr(0, 5) == "curve ") begin
      if (n_curves == MAX_CURVES) begin
        $display("bench: more than %0d curves in %s", MAX_CURVES, path);
        $fatal(1);
      end
      n = $sscanf(line, "curve %s", word);
      curve_name[n_curves] = word;
      seen[n_curves] = 0;
      n_curves++;
    end else begin
      n = $sscanf(line, "%d %f", c, f);
      if (n != 2 || n_curves == 0 || c < 0 || c > 63) begin
        $display("bench: garbled line in %s: %s", path, line);
        $fatal(1);
      end
      curve_mhz[(n_curves - 1) * 64 + c] = f;
      seen[n_curves - 1]++;
    end
  end
  $fclose(fd);
  if (n_curves == 0) begin
    $display("bench: no curve in %s", path);
    $fatal(1);
  end
  for (int k = 0; k < n_curves; k++)
    if (seen[k] != 64) begin
      $display("bench: curve %s has %0d codes, not 64", curve_name[k], seen[k]);
      $fatal(1);
    end
endtask
