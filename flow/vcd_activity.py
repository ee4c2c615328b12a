#!/usr/bin/env python3
"""Toggle rate and duty of every bit under one VCD scope, written as net_activity calls for OpenROAD."""

import argparse
import sys


# per bit: the last level, when it was set, the transitions and the time spent high
class Bit:
    def __init__(self, time):
        self.level = None
        self.since = time
        self.transitions = 0
        self.high = 0

    def set(self, level, time):
        if self.level == "1":
            self.high += time - self.since
        if self.level in ("0", "1") and level in ("0", "1") and level != self.level:
            self.transitions += 1
        self.level, self.since = level, time


def bit_names(name, width, selection):
    if selection is None:
        return [name] if width == 1 else [f"{name}[{bit}]" for bit in range(width)]
    high, _, low = selection.strip("[]").partition(":")
    high = int(high)
    low = int(low) if low else high
    step = 1 if high >= low else -1
    return [f"{name}[{bit}]" for bit in range(low, high + step, step)]


def parse(path, scope):
    signals = {}
    bits = {}
    stack = []
    times = []

    with open(path) as stream:
        tokens = stream.read().split()

    index = 0
    while index < len(tokens):
        token = tokens[index]
        if token == "$scope":
            stack.append(tokens[index + 2])
            index = tokens.index("$end", index) + 1
        elif token == "$upscope":
            stack.pop()
            index = tokens.index("$end", index) + 1
        elif token == "$var":
            end = tokens.index("$end", index)
            kind, width, code, name = tokens[index + 1:index + 5]
            selection = tokens[index + 5] if end > index + 5 else None
            if ".".join(stack) == scope and kind in ("reg", "wire"):
                signals.setdefault(code, []).append(bit_names(name, int(width), selection))
            index = end + 1
        elif token in ("$dumpvars", "$dumpall", "$dumpon", "$dumpoff", "$end"):
            index += 1
        elif token.startswith("$"):
            index = tokens.index("$end", index) + 1
        elif token.startswith("#"):
            times.append(int(token[1:]))
            index += 1
        else:
            if token[0] in "bB":
                value, code = token[1:].lower(), tokens[index + 1]
                index += 2
            else:
                value, code = token[0].lower(), token[1:]
                index += 1
            if code in signals:
                width = len(signals[code][0])
                value = value.rjust(width, value[0] if value[0] in "xz" else "0")
                levels = bits.setdefault(code, [Bit(times[-1]) for _ in range(width)])
                for position, level in enumerate(reversed(value)):
                    levels[position].set(level, times[-1])

    return signals, bits, times


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("vcd")
    parser.add_argument("scope", help="dotted VCD scope of the design, e.g. bench.dut")
    parser.add_argument("clock_period", type=float, help="in the VCD's time unit")
    parser.add_argument("output")
    arguments = parser.parse_args()

    signals, bits, times = parse(arguments.vcd, arguments.scope)
    if len(times) < 2 or not bits:
        sys.exit(f"no activity under {arguments.scope} in {arguments.vcd}")
    start, end = times[0], times[-1]
    clocks = (end - start) / arguments.clock_period

    # the least significant bit comes first in both lists
    with open(arguments.output, "w") as stream:
        for code, aliases in signals.items():
            for position, bit in enumerate(bits.get(code, [])):
                bit.set(bit.level, end)
                for names in aliases:
                    stream.write(f"net_activity {{{names[position]}}} {bit.transitions / clocks:.6g} "
                                 f"{bit.high / (end - start):.6g}\n")
    print(f"activity of {len(signals)} signals over {clocks:g} clock periods")


if __name__ == "__main__":
    main()
