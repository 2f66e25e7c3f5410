# DATASHEET
# Tables and plots come from the run folders of a whole sign-off run. RUN_LABEL names that run
# in the datasheet, and the script refuses an empty one.
DATASHEET_CONVERTER  ?= build/signoff/clearshuffle
DATASHEET_ARRAY      ?= build/signoff/cdac_side
DATASHEET_COMPARATOR ?= build/signoff/comparator_low_supply
DATASHEET_EXTREMES   ?= build/signoff/function_corners
DATASHEET_MODEL      ?= $(DATASHEET_CONVERTER)/spec/model/tt
RUN_LABEL            ?=

.PHONY: datasheet
datasheet: setup
	@python3 -c 'import matplotlib' 2>/dev/null \
	  || python3 -m pip install --quiet --disable-pip-version-check matplotlib
	python3 doc/datasheet.py --label "$(RUN_LABEL)" --converter $(DATASHEET_CONVERTER) \
	  --array $(DATASHEET_ARRAY) --comparator $(DATASHEET_COMPARATOR) \
	  --extremes $(DATASHEET_EXTREMES) --model $(DATASHEET_MODEL) --out doc
