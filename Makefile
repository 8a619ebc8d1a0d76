PYTHON ?= python3
CORNER ?= tt
BUILD ?= build

.PHONY: setup test loop vco well pump window loop-full pilot signoff plots clean

setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check --no-cache-dir -r requirements.txt

# unit tests of the measurements and the bench code
test: setup
	$(PYTHON) -m pytest -q tests

# one bench at one corner, outside signoff (CORNER=tt|ss|ff, TEMP=...)
# loop-full and pilot run the whole transistor loop: over an hour, never in CI
loop vco well pump window loop-full pilot: setup
	$(PYTHON) -m punvo.characterise $@ --corner $(CORNER) $(if $(TEMP),--temp $(TEMP)) --directory $(BUILD)/characterise

signoff: setup
	signoff run signoff/punvo.toml

# tuning and lock PNGs in doc/ from the tt vco and loop bench folders
plots: setup
	$(PYTHON) -m punvo.plots --directory $(BUILD)/characterise --output doc

clean:
	rm -rf $(BUILD)
