"""Schematic and extracted slicer pair side by side in one transient, outside signoff."""

import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from nyanza import sim  # noqa: E402

PERIOD = 195.3125e-12
CYCLES = 10
LEVEL_CYCLES = 6

BODY = """slicer pair, schematic against extracted
.param period=195.3125p
.param clock_low={{vcc-1.075}} clock_high={{vcc-0.825}}
Vcc vcc 0 {{vcc}}
Vdd vdd 0 {{vdd}}
Xbias vcc vdd 0 vb_ctle vb_pair vb_odd vb_pi vb_clk vb_div vb_dmx vb_c2c bias
Vckp ckp 0 PULSE({{clock_low}} {{clock_high}} 100p 25p 25p {{period/2-25p}} {{period}})
Vckn ckn 0 PULSE({{clock_high}} {{clock_low}} 100p 25p 25p {{period/2-25p}} {{period}})
{inputs}
Vhigh high 0 {{vdd}}
* both trims at code 32, dlev at 0
Xschematic inp inn ckp ckn 0 0 0 0 0 high 0 0 0 0 0 high 0 0 0 0 0 0 dp dn ep en vcc vdd 0 vb_pair slicer_pair
Xextracted inp inn ckp ckn 0 0 0 0 0 high 0 0 0 0 0 high 0 0 0 0 0 0 xdp xdn xep xen vcc vdd 0 vb_pair slicer_pair_extracted
.option rshunt=1e12
.control
tran 2p {stop}
let input = v(inp)-v(inn)
let data = v(dp)-v(dn)
let data_extracted = v(xdp)-v(xdn)
let error = v(ep)-v(en)
let error_extracted = v(xep)-v(xen)
wrdata decisions.txt input data data_extracted error error_extracted
.endc
.end
"""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument('--corner', default='tt')
    parser.add_argument('--mv', type=float, default=1.0, help='differential input, mV')
    parser.add_argument('--ramp', action='store_true',
                        help='ramp the input from -mV to +mV and back instead of alternating it')
    parser.add_argument('--levels', help='alternate the input at each of these mV levels in turn, '
                        'largest first, for 6 clocks each')
    parser.add_argument('--extracted', default=str(ROOT / 'build/extracted/slicer_pair.spice'),
                        help='extracted netlist, for trials on an edited copy')
    parser.add_argument('--folder', help='run folder, default build/pair_check/CORNER[_ramp]')
    args = parser.parse_args()

    # the input sits at the CTLE's common mode and changes while ckp is low
    half = args.mv / 2000
    if args.ramp:
        steps = 4 * CYCLES
        stop = (2 * steps + 4) * PERIOD
        p = f'0 {{vcc-0.125-{half}}} {3 * PERIOD} {{vcc-0.125-{half}}} {(steps + 3) * PERIOD} {{vcc-0.125+{half}}} {stop} {{vcc-0.125-{half}}}'
        n = p.replace('-0.125-', '-0.125=').replace('-0.125+', '-0.125-').replace('-0.125=', '-0.125+')
        inputs = f'Vinp inp 0 PWL({p})\nVinn inn 0 PWL({n})'
    elif args.levels:
        levels = sorted((float(v) for v in args.levels.split(',')), reverse=True)
        cycles = LEVEL_CYCLES * len(levels)
        stop = (cycles + 1) * PERIOD
        first = 100e-12 + PERIOD / 2
        points = {'inp': [f'0 {{vcc-0.125-{levels[0] / 2000}}}'], 'inn': [f'0 {{vcc-0.125+{levels[0] / 2000}}}']}
        previous = -levels[0] / 2000
        for j in range(cycles):
            value = (1 if j % 2 == 0 else -1) * levels[j // LEVEL_CYCLES] / 2000
            t = first + j * PERIOD
            for side, sign in (('inp', 1), ('inn', -1)):
                points[side].append(f'{t * 1e12:.3f}p {{vcc-0.125+{sign * previous}}} '
                                    f'{t * 1e12 + 20:.3f}p {{vcc-0.125+{sign * value}}}')
            previous = value
        inputs = '\n'.join(f'V{side} {side} 0 PWL({" ".join(points[side])})' for side in ('inp', 'inn'))
    else:
        stop = (CYCLES + 1) * PERIOD
        inputs = '\n'.join(
            f'V{side} {side} 0 PULSE({{vcc-0.125-{sign * half}}} {{vcc-0.125+{sign * half}}} '
            f'{{100p+period/2}} 20p 20p {{period-20p}} {{2*period}})'
            for side, sign in (('inp', 1), ('inn', -1)))

    extracted = pathlib.Path(args.extracted).read_text()
    extracted = re.sub(r'^\.subckt slicer_pair ', '.subckt slicer_pair_extracted ', extracted, flags=re.M)
    extracted = re.sub(r'^\.ends slicer_pair\b', '.ends slicer_pair_extracted', extracted, flags=re.M)
    deck = sim.compose(BODY.format(inputs=inputs, stop=f'{stop * 1e12:.0f}p'), args.corner,
                       netlist_text=sim.leaf_netlist() + '\n' + extracted)
    mode = '_ramp' if args.ramp else '_levels' if args.levels else ''
    folder = pathlib.Path(args.folder or ROOT / 'build/pair_check' / f'{args.corner}{mode}')
    sim.run(deck, folder, 'pair')

    # each decision just before the next ckp rising edge, against the input it sampled
    table = np.loadtxt(folder / 'decisions.txt')
    time = table[:, 0]
    names = ['data', 'data_extracted', 'error', 'error_extracted']
    print(f'{args.corner}: input mV, then the sign of ' + ', '.join(names))
    edges = int(stop / PERIOD) - 1
    inputs, decisions = [], []
    for k in range(2, edges + 1):
        decided = np.argmin(abs(time - (100e-12 + k * PERIOD - 5e-12)))
        sampled = np.argmin(abs(time - (112e-12 + (k - 1) * PERIOD)))
        signs = [table[decided, 2 * j + 3] > 0 for j in range(4)]
        inputs.append(table[sampled, 1] * 1e3)
        decisions.append(signs)
        print(f'{inputs[-1]:6.2f}  ' + ' '.join('+' if s else '-' for s in signs))

    # ramp: the inputs at which each slicer turns, going up and coming down
    # alternating: the decisions whose sign differs from the input's
    print()
    for j, name in enumerate(names):
        if args.levels:
            wrong = {}
            for k in range(len(inputs)):
                level = round(abs(inputs[k]), 3)
                wrong[level] = wrong.get(level, 0) + (decisions[k][j] != (inputs[k] > 0))
            resolved = [level for level in sorted(wrong) if all(wrong[v] == 0 for v in wrong if v >= level)]
            print(f'{name:16s} wrong at ' + ', '.join(f'{v:g} mV {wrong[v]}' for v in sorted(wrong, reverse=True))
                  + (f'; smallest resolved {resolved[0]:g} mV' if resolved else '; none resolved'))
        elif args.ramp:
            turns = []
            for k in range(1, len(inputs)):
                if decisions[k][j] != decisions[k - 1][j]:
                    turns.append(f'{"up" if decisions[k][j] else "down"} {inputs[k]:+.2f}')
            print(f'{name:16s} turns ' + (', '.join(turns) if turns else 'never'))
        else:
            wrong = sum(decisions[k][j] != (inputs[k] > 0) for k in range(len(inputs)))
            print(f'{name:16s} {wrong} of {len(inputs)} wrong')


if __name__ == '__main__':
    main()
