// Parameter file of the analog model, read from the path given by +params
`timescale 1ns / 1fs

package analog_params;

  int lookup_hits;

  // One "name value" a line, SI units, '#' starts a comment. A missing or garbled file, a
  // missing name or a name given twice stops the run.
  function automatic real param(input string name);
    real found;

    found = lookup(name);
    if (!named_once(name))
      $fatal(1, "model: %s has no value for %s", params_path(), name);
    return found;
  endfunction

  // True when the parameter file names this parameter (exactly once, or the read stops)
  function automatic bit has_param(input string name);
    void'(lookup(name));
    return named_once(name);
  endfunction

  // After a lookup: 1 for one line, 0 for none, a stop for more
  function automatic bit named_once(input string name);
    if (lookup_hits > 1)
      $fatal(1, "model: %s gives %s %0d times", params_path(), name, lookup_hits);
    return lookup_hits == 1;
  endfunction

  function automatic string params_path();
    string path;

    if (!$value$plusargs("params=%s", path))
      $fatal(1, "model: no parameter file (+params=PATH)");
    return path;
  endfunction

  // Last value the file gives `name`; lookup_hits holds the number of times it names it
  function automatic real lookup(input string name);
    string path;
    string line;
    string key;
    string extra;
    real value;
    real found;
    int fd;
    int fields;
    int number;
    int hits;

    path = params_path();
    fd = $fopen(path, "r");
    if (fd == 0)
      $fatal(1, "model: cannot open parameter file %s", path);

    hits = 0;
    found = 0.0;
    number = 0;
    while ($fgets(line, fd) > 0) begin
      number++;
      line = strip_comment(line);
      if (!blank(line)) begin
        fields = $sscanf(line, "%s %f %s", key, value, extra);
        if (fields != 2)
          $fatal(1, "model: %s line %0d is not 'name value': %s", path, number, line);
        if (key == name) begin
          hits++;
          found = value;
        end
      end
    end
    $fclose(fd);
    lookup_hits = hits;
    return found;
  endfunction

  function automatic string strip_comment(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] == "#")
        return line.substr(0, i - 1);
    return line;
  endfunction

  function automatic bit blank(input string line);
    for (int i = 0; i < line.len(); i++)
      if (line[i] != " " && line[i] != "\t" && line[i] != "\n" && line[i] != "\r")
        return 0;
    return 1;
  endfunction

  // Seconds to simulation time units (1 ns)
  localparam real NS = 1.0e9;

endpackage
