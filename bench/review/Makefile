export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

HERE := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
BUILD := $(abspath $(HERE)/../../build/review)
SPICEINIT := $(PDK_ROOT)/$(PDK)/libs.tech/ngspice/.spiceinit
DECKS := cv_tt varactor_tt varactor_ff swcap_ff

.PHONY: all clean $(DECKS)

all: $(DECKS)

# RUN FOLDERS
# ngspice -b exits with 0 after errors in a control block, so the log is searched for them.
$(DECKS):
	rm -rf $(BUILD)/$@
	mkdir -p $(BUILD)/$@
	cp $(SPICEINIT) $(BUILD)/$@/.spiceinit
	cp $(HERE)/$@.spice $(BUILD)/$@/
	cd $(BUILD)/$@ && ngspice -b $@.spice > $@.log 2>&1
	@! grep -E 'Error|checkvalid' $(BUILD)/$@/$@.log || exit 1

clean:
	rm -rf $(BUILD)
