// Flat "name value" lines written from the corner's parameter file.
class ModelParams;
  real value[string];

  function new(string path);
    int fd;
    int count;
    string name;
    real number;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "cannot open parameter file %s", path);
    while (!$feof(fd)) begin
      count = $fscanf(fd, "%s %f\n", name, number);
      if (count == 2) value[name] = number;
      else if (count > 0) $fatal(1, "unparsed line in %s after %s", path, name);
    end
    $fclose(fd);
  endfunction

  function real get(string name);
    if (!value.exists(name)) $fatal(1, "parameter %s missing", name);
    return value[name];
  endfunction
endclass
