#!/usr/bin/env bash
# Version line of every design tool that the build and sign-off use; fails on the first missing one.
set -u
status=0

version() {
    local name=$1; shift
    if ! command -v "$name" > /dev/null 2>&1; then
        echo "missing tool: $name is not on PATH" >&2
        status=1
        return
    fi
    local line
    line=$("$@" 2>&1 | grep -m1 -iE "$name|version|[0-9]+\.[0-9]+") || true
    if [ -z "$line" ]; then
        echo "missing tool: $name printed no version" >&2
        status=1
        return
    fi
    printf '%-8s %s\n' "$name" "$line"
}

version ngspice ngspice --version
version iverilog iverilog -V
version vvp vvp -V
version yosys yosys -V
version magic magic --version
version netgen netgen -batch quit
version signoff signoff --version
[ "$status" = 0 ] || exit 1

# ngspice must host Icarus through d_cosim, as the loop decks do
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
cat > "$work/probe.v" <<'VERILOG'
`timescale 1ns / 1ps
module probe (input wire [0:0] in, output wire [0:0] out);
    assign out = ~in;
endmodule
VERILOG
cat > "$work/probe.sp" <<'DECK'
d_cosim probe
vin a 0 pulse(0 1 1n 0.1n 0.1n 2n 4n)
.model tologic adc_bridge in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p
.model toanalog dac_bridge out_low=0 out_high=1 t_rise=10p t_fall=10p
.model probe d_cosim simulation="ivlng" sim_args=["probe.vvp"] delay=1p
abridge [a] [da] tologic
aprobe [da] [db] probe
aback [db] [b] toanalog
.control
tran 10p 8n
meas tran vb find v(b) at=2.5n
echo "probe_out = $&vb"
.endc
.end
DECK
if ! (cd "$work" && iverilog -o probe.vvp probe.v && ngspice -b probe.sp > probe.log 2>&1); then
    echo "missing tool: ngspice could not run Icarus through d_cosim (see its log below)" >&2
    cat "$work/probe.log" >&2 2>/dev/null
    exit 1
fi
out=$(grep -m1 "probe_out = " "$work/probe.log" | awk '{print $3}')
if [ -z "$out" ] || ! awk -v v="$out" 'BEGIN { exit !(v < 0.2) }'; then
    echo "missing tool: ngspice d_cosim gave no or a wrong result ($out)" >&2
    exit 1
fi
echo "d_cosim  ngspice hosts Icarus (probe inverter output $out V)"
