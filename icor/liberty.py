# Liberty files of the library
import math

POWER_PINS = [('VGND', 'primary_ground', 'VNB'), ('VNB', 'pwell', None), ('VPB', 'nwell', None),
              ('VPWR', 'primary_power', 'VPB')]


class LibertyError(Exception):
    pass


def number(value):
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LibertyError(f'{value!r} is not a finite number')
    return f'{value:.6g}'


def row(values):
    return '"' + ', '.join(number(value) for value in values) + '"'


def table(kind, template, index_1, index_2, values, indent):
    pad = ' ' * indent
    lines = [f'{pad}{kind} ({template}) {{', f'{pad}  index_1 ({row(index_1)});']
    if index_2 is None:
        lines.append(f'{pad}  values ({row(values)});')
    else:
        if len(values) != len(index_1) or any(len(line) != len(index_2) for line in values):
            raise LibertyError(f'a {kind} table does not match its indices')
        lines.append(f'{pad}  index_2 ({row(index_2)});')
        lines.append(f'{pad}  values ({", ".join(row(line) for line in values)});')
    lines.append(f'{pad}}}')
    return lines


def header(name, corner, figures):
    sample = next((figure for figure in figures if figure.get('slews_ns')), None)
    lines = [
        f'/* {name} at {corner.name}, written by icor.characterise from the netlists of signoff extract */',
        f'library ({name}__{corner.name}) {{',
        '  technology (cmos);',
        '  delay_model : table_lookup;',
        '  time_unit : "1ns";',
        '  voltage_unit : "1V";',
        '  current_unit : "1mA";',
        '  leakage_power_unit : "1nW";',
        '  pulling_resistance_unit : "1kohm";',
        '  capacitive_load_unit (1, pf);',
        '  nom_process : 1;',
        f'  nom_temperature : {number(corner.temp)};',
        f'  nom_voltage : {number(corner.vdd)};',
        f'  operating_conditions ({corner.name}) {{',
        '    process : 1;',
        f'    temperature : {number(corner.temp)};',
        f'    voltage : {number(corner.vdd)};',
        '  }',
        f'  default_operating_conditions : {corner.name};',
        *(f'  input_threshold_pct_{edge} : 50;' for edge in ('rise', 'fall')),
        *(f'  output_threshold_pct_{edge} : 50;' for edge in ('rise', 'fall')),
        *(f'  slew_lower_threshold_pct_{edge} : 20;' for edge in ('rise', 'fall')),
        *(f'  slew_upper_threshold_pct_{edge} : 80;' for edge in ('rise', 'fall')),
        '  slew_derate_from_library : 1;',
        '  default_max_transition : 1.5;',
        '  default_input_pin_cap : 0;',
        '  default_output_pin_cap : 0;',
        '  default_inout_pin_cap : 0;',
        '  default_fanout_load : 1;',
        '  default_cell_leakage_power : 0;',
        '  default_leakage_power_density : 0;',
        *(f'  voltage_map ({pin}, {number(volts)});'
          for pin, volts in (('VPWR', corner.vdd), ('VGND', 0.0), ('VPB', corner.vdd), ('VNB', 0.0))),
    ]
    if sample:
        count = len(sample['slews_ns'])
        lines += [
            f'  lu_table_template (delay_{count}x{count}) {{',
            '    variable_1 : input_net_transition;',
            '    variable_2 : total_output_net_capacitance;',
            f'    index_1 ({row(range(1, count + 1))});',
            f'    index_2 ({row(range(1, count + 1))});',
            '  }',
            f'  power_lut_template (energy_{count}x{count}) {{',
            '    variable_1 : input_transition_time;',
            '    variable_2 : total_output_net_capacitance;',
            f'    index_1 ({row(range(1, count + 1))});',
            f'    index_2 ({row(range(1, count + 1))});',
            '  }',
            f'  power_lut_template (energy_{count}) {{',
            '    variable_1 : input_transition_time;',
            f'    index_1 ({row(range(1, count + 1))});',
            '  }',
        ]
    return lines


def cell(figure):
    name = figure['cell']
    lines = [f'  cell ({name}) {{', f'    area : {number(figure["area"])};']
    inputs = figure.get('inputs', [])
    if not inputs and not figure.get('functions'):
        lines += ['    dont_touch : true;', '    dont_use : true;', '    cell_leakage_power : 0;']
    leakage = figure.get('leakage', [])
    if leakage:
        watts = [entry['watts'] * 1e9 for entry in leakage]
        lines.append(f'    cell_leakage_power : {number(sum(watts) / len(watts))};')
        for entry, value in zip(leakage, watts):
            lines += ['    leakage_power () {', f'      when : "{entry["when"]}";', f'      value : {number(value)};',
                      '    }']
    for pin, kind, bias in POWER_PINS:
        lines += [f'    pg_pin ({pin}) {{', f'      pg_type : {kind};', f'      voltage_name : {pin};']
        lines += [f'      related_bias_pin : {bias};'] if bias else ['      physical_connection : device_layer;']
        lines.append('    }')

    slews, loads = figure.get('slews_ns'), figure.get('loads_pf')
    count = len(slews) if slews else 0
    for pin in inputs:
        entry = figure['pins'][pin]
        lines += [f'    pin ({pin}) {{', '      direction : input;', f'      capacitance : {number(entry["capacitance"])};',
                  '      related_power_pin : VPWR;', '      related_ground_pin : VGND;']
        if any(f'{edge}_power' in entry for edge in ('rise', 'fall')):
            lines.append('      internal_power () {')
            for edge in ('rise', 'fall'):
                if f'{edge}_power' in entry:
                    lines += table(f'{edge}_power', f'energy_{count}', slews, None, entry[f'{edge}_power'], 8)
            lines.append('      }')
        lines.append('    }')
    for pin, function in sorted(figure.get('functions', {}).items()):
        lines += [f'    pin ({pin}) {{', '      direction : output;', f'      function : "{function}";',
                  '      related_power_pin : VPWR;', '      related_ground_pin : VGND;']
        if loads:
            lines.append(f'      max_capacitance : {number(loads[-1])};')
        for arc in [arc for arc in figure.get('arcs', []) if arc['pin'] == pin]:
            lines += ['      timing () {', f'        related_pin : "{arc["related"]}";',
                      f'        timing_sense : {arc["sense"]};', '        timing_type : combinational;']
            for kind in ('cell_rise', 'rise_transition', 'cell_fall', 'fall_transition'):
                if kind in arc:
                    lines += table(kind, f'delay_{count}x{count}', slews, loads, arc[kind], 8)
            lines.append('      }')
            if any(f'{edge}_power' in arc for edge in ('rise', 'fall')):
                lines += ['      internal_power () {', f'        related_pin : "{arc["related"]}";']
                for edge in ('rise', 'fall'):
                    if f'{edge}_power' in arc:
                        lines += table(f'{edge}_power', f'energy_{count}x{count}', slews, loads, arc[f'{edge}_power'],
                                       8)
                lines.append('      }')
        lines.append('    }')
    lines.append('  }')
    return lines


def library(name, corner, figures):
    """The Liberty text of one corner, its cells in the given order."""
    wrong = [figure.get('cell') for figure in figures if figure.get('corner') != corner.name]
    if wrong:
        raise LibertyError(f'the figures of {", ".join(map(str, wrong))} are not of {corner.name}')
    counts = {len(figure['slews_ns']) for figure in figures if figure.get('slews_ns')}
    if len(counts) > 1:
        raise LibertyError('the cells do not share one grid size')
    lines = header(name, corner, figures)
    for figure in figures:
        try:
            lines += cell(figure)
        except (KeyError, TypeError) as error:
            raise LibertyError(f'the figures of {figure.get("cell")} lack {error}') from error
    lines += ['}', '']
    return '\n'.join(lines)
