"""Cuts a loop-bench case from an extracted netlist of the amplifier's top cell.

Keeps the subcircuit line, every card with a terminal on cm_sense or sink_gate or one of their pieces
(NET__*, as signoff's resistance extraction names them), and the .ends line.

    python3 tests/cases/cut_extracted.py build/extracted/adc_driver.spice tests/cases/loop_extracted_cut.spice
"""
import sys


def cut(text):
    cards = text.replace('\n+', ' ').split('\n')
    kept = []
    for card in cards:
        words = card.split()
        if not words:
            continue
        if words[0].lower() in ('.subckt', '.ends'):
            kept.append(card)
            continue
        if words[0][0] in 'RrXx' and any(
                word in ('cm_sense', 'sink_gate') or word.startswith(('cm_sense__', 'sink_gate__'))
                for word in words[1:4]):
            kept.append(card)
    if not kept or not kept[0].lower().startswith('.subckt adc_driver'):
        raise SystemExit('cut_extracted: no .subckt adc_driver in the netlist')
    return kept


def main():
    if len(sys.argv) != 3:
        raise SystemExit('usage: cut_extracted.py EXTRACTED OUT')
    with open(sys.argv[1]) as source:
        kept = cut(source.read())
    with open(sys.argv[2], 'w') as out:
        out.write('* written by tests/cases/cut_extracted.py from the extraction of the top cell (signoff extract)\n')
        out.write('\n'.join(kept) + '\n')


main()
