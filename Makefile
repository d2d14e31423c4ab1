PDK_ROOT ?= $(error PDK_ROOT must name the folder that holds ihp-sg13g2)
export PDK = ihp-sg13g2
export OMP_NUM_THREADS = 1

magicrc = $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

.PHONY: all characterise cancel kernels size predict bench-size graphs prove views netlist layout signoff test clean

all: characterise cancel kernels size predict prove signoff

characterise:
	tclsh bin/luzag characterise

cancel: characterise
	tclsh bin/luzag cancel

kernels: characterise
	tclsh bin/luzag kernels

size: kernels
	tclsh bin/luzag size

predict: kernels
	tclsh bin/luzag predict

bench-size: characterise
	tclsh bin/luzag bench-size

graphs:
	tclsh bin/luzag graphs

prove: graphs
	tclsh bin/luzag prove

views: netlist layout

netlist:
	tclsh bin/luzag netlist cells/vga.sizes.tcl cells/vga.spice

layout: netlist
	mkdir -p build/gds
	magic -dnull -noconsole -rcfile $(magicrc) layout/vga.tcl </dev/null
	test -s build/gds/vga.gds

signoff: views
	signoff run signoff/vga.toml

test:
	tclsh tests/all.tcl

clean:
	rm -rf build
