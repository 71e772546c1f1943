// Case bookkeeping and known misses

  string case_name = "startup";
  int    case_errors = 0;
  int    case_count = 0;
  int    pass_count = 0;
  int    miss_count = 0;
  int    failure_count = 0;
  int    listed_count = 0;
  string listed_names [0:MAX_MISSES-1];
  string listed_reasons [0:MAX_MISSES-1];
  bit    listed_seen [0:MAX_MISSES-1];

  // Known misses
  task automatic read_misses();
    string path, line, name;
    integer file;
    int start;
    if (!$value$plusargs("misses=%s", path)) $fatal(1, "no list of known misses given (+misses=FILE)");
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "can't read the list of known misses %s", path);
    while ($fgets(line, file)) begin
      while (line.len() > 0 && (line[line.len() - 1] == "\n" || line[line.len() - 1] == " "))
        line = line.substr(0, line.len() - 2);
      if (line.len() == 0 || line[0] == "#") continue;
      if ($sscanf(line, "%s", name) != 1) continue;
      if (listed_count == MAX_MISSES) $fatal(1, "more than %0d known misses listed", MAX_MISSES);
      start = name.len();
      while (start < line.len() && line[start] == " ") start++;
      listed_names[listed_count] = name;
      if (start >= line.len()) $fatal(1, "the known miss %s has no reason", name);
      listed_reasons[listed_count] = line.substr(start, line.len() - 1);
      listed_count++;
    end
    $fclose(file);
    $display("%0d known misses listed in %s", listed_count, path);
  endtask

  // Close a case against the list of known misses
  task automatic end_case(input string detail, input bit quiet);
    int listed;
    listed = -1;
    for (int index = 0; index < listed_count; index++)
      if (listed_names[index] == case_name) listed = index;
    if (listed >= 0) listed_seen[listed] = 1'b1;

    if (case_errors == 0) begin
      pass_count++;
      if (listed >= 0) $display("  pass  %s  %s (listed as a miss, which can now be dropped)", case_name, detail);
      else if (!quiet) $display("  pass  %s  %s", case_name, detail);
    end else if (listed >= 0) begin
      miss_count++;
      $display("  miss  %s  %s (listed: %s)", case_name, detail, listed_reasons[listed]);
    end else begin
      failure_count++;
      $display("  FAIL  %s  %s", case_name, detail);
    end
  endtask

  // Fail every listed miss that named no case
  task automatic check_listed_misses();
    for (int index = 0; index < listed_count; index++)
      if (!listed_seen[index]) begin
        failure_count++;
        $display("  FAIL  the listed miss %s names no case", listed_names[index]);
      end
  endtask
