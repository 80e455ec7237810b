`timescale 1ns / 1ps

package file_parameters;

    string source;
    string names[$];
    real   values[$];
    bit    used[$];

    task automatic load_parameters(input string path);
        integer file;
        integer line_number;
        integer fields;
        string  line;
        string  name;
        string  extra;
        real    value;

        source = path;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "modulator_model: can't open the parameter file %s", path);
        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number++;
            name = "";
            if ($sscanf(line, "%s", name) < 1 || name == "")
                continue;
            fields = $sscanf(line, "%s %g %s", name, value, extra);
            if (fields != 2)
                $fatal(1, "modulator_model: line %0d of %s is not a name and a number", line_number, path);
            foreach (names[i])
                if (names[i] == name)
                    $fatal(1, "modulator_model: %s gives %s twice", path, name);
            names.push_back(name);
            values.push_back(value);
            used.push_back(1'b0);
        end
        $fclose(file);
    endtask

    function automatic real parameter_value(input string name);
        foreach (names[i])
            if (names[i] == name) begin
                used[i] = 1'b1;
                return values[i];
            end
        $fatal(1, "modulator_model: parameter %s is missing from %s", name, source);
        return 0.0;
    endfunction

    function automatic integer parameter_count(input string name);
        real value;
        value = parameter_value(name);
        if (value < 1.0 || value != $floor(value))
            $fatal(1, "modulator_model: %s in %s must be a whole number of at least 1, not %g", name, source, value);
        return $rtoi(value);
    endfunction

    // every name in the file must have been asked for
    task automatic check_parameters_used();
        foreach (names[i])
            if (!used[i])
                $fatal(1, "modulator_model: unknown parameter %s in %s", names[i], source);
    endtask

endpackage
