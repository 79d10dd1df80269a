from . import logic


def _ns(value):
    return f"{value:.3g}"


def module_lines(result):
    cell = result.cell
    ports = cell.inputs + cell.outputs
    lines = [f"module {cell.name} ({', '.join(ports)});"]
    lines += [f"  input {pin};" for pin in cell.inputs]
    lines += [f"  output {pin};" for pin in cell.outputs]
    for output, function in cell.functions.items():
        lines.append(f"  assign {output} = {function.verilog()};")
    arcs = cell.arcs
    if arcs:
        lines.append("  specify")
        for arc in arcs:
            table = result.tables[arc]
            # the middle slew into the middle load, which on our scaled grid is four inv_1 inputs
            i, j = len(table.slews) // 2, len(table.loads) // 2
            rise, fall = table.rise_delay[i][j], table.fall_delay[i][j]
            polarity = {"positive_unate": "+", "negative_unate": "-"}[arc.sense]
            path = f"({arc.pin} {polarity}=> {arc.output}) = ({_ns(rise)}, {_ns(fall)});"
            if logic.needs_when(arcs, arc):
                path = f"if ({arc.when.replace('!', '~')}) {path}"
            lines.append(f"    {path}")
        lines.append("  endspecify")
    lines.append("endmodule")
    return lines


def text(results, first_line):
    out = [f"// {first_line}", "`timescale 1ns / 1ps", ""]
    for result in results:
        out += module_lines(result) + [""]
    return "\n".join(out)
