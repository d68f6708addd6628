ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))../..)
OUT := build/study/body_lever

export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

.PHONY: study plot

study:
	cd $(ROOT) && tclsh bench/body_lever/run.tcl
	cd $(ROOT) && python3 bench/body_lever/post.py tables $(OUT)

# needs matplotlib, which CI does not install
plot:
	cd $(ROOT) && python3 bench/body_lever/plot.py $(OUT) doc/body-lever.png
