from . import logic


def _ns(value):
    return f"{value:.3g}"


def module_lines(result):
    cell = result.cell
    if cell.flop:
        return flop_lines(result)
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
            # the middle slew into the middle load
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


def flop_lines(result):
    """A rising-edge flop. The path delay is the middle entry of its tables, as for logic cells. Setup,
    hold and both pulse widths are the first entry of theirs, at the fastest slew of both pins."""
    cell, flop, limits = result.cell, result.cell.flop, result.limits
    lines = [f"module {cell.name} ({', '.join(cell.inputs + cell.outputs)});"]
    lines += [f"  input {pin};" for pin in cell.inputs]
    lines += [f"  output {pin};" for pin in cell.outputs]
    lines.append(f"  reg {flop.state};")
    if any(flop.inverse in function.inputs for function in cell.functions.values()):
        lines.append(f"  wire {flop.inverse} = ~{flop.state};")
    clock, path, check = f"posedge {flop.clocked_on}", "", ""
    if flop.tied:
        lines.append(f"  wire enabled = {logic.Function(flop.condition).verilog()};")
        path, check = "if (enabled) ", " &&& enabled"
    if flop.save:
        lines += ["  reg balloon;",
                  f"  always @({clock}) if ({flop.restore}) {flop.state} <= {flop.next_state};",
                  f"  always @({flop.save} or {flop.state}) if ({flop.save}) balloon <= {flop.state};",
                  f"  always @({flop.restore} or balloon) if (!{flop.restore}) {flop.state} <= balloon;"]
    else:
        lines.append(f"  always @({clock}) {flop.state} <= {flop.next_state};")
    for output, function in cell.functions.items():
        lines.append(f"  assign {output} = {function.verilog()};")
    lines.append("  specify")
    for arc in cell.arcs:
        table = result.tables[arc]
        i, j = len(table.slews) // 2, len(table.loads) // 2
        lines.append(f"    {path}(posedge {arc.pin} => ({arc.output} +: {flop.next_state})) = "
                     f"({_ns(table.rise_delay[i][j])}, {_ns(table.fall_delay[i][j])});")
    # $setuphold takes the negative hold of a flop whose input inverter delays D
    for edge, word in (("rise", "posedge"), ("fall", "negedge")):
        lines.append(f"    $setuphold({clock}{check}, {word} {flop.next_state}, "
                     f"{_ns(limits.setup[edge][0][0])}, {_ns(limits.hold[edge][0][0])});")
    for edge, word in (("rise", "posedge"), ("fall", "negedge")):
        lines.append(f"    $width({word} {flop.clocked_on}{check}, {_ns(limits.pulse[edge][0])});")
    lines += ["  endspecify", "endmodule"]
    return lines


def text(results, first_line):
    out = [f"// {first_line}", "`timescale 1ns / 1ps", ""]
    for result in results:
        out += module_lines(result) + [""]
    return "\n".join(out)
