export PDK_ROOT ?= /opt/pdk
export PDK = ihp-sg13g2

JOBS ?= $(shell nproc)
PYTHON311 ?= $(shell command -v python3.11 2>/dev/null)
VENV_STAMP = .venv/.installed

.PHONY: .venv lib nets playback check accuracy clean

# VENV
.venv: $(VENV_STAMP)

$(VENV_STAMP): pyproject.toml
	@test -n "$(PYTHON311)" || { echo "error: no python3.11 on PATH (Debian: apt-get install python3.11 python3.11-venv)" >&2; exit 1; }
	$(PYTHON311) -m venv .venv
	.venv/bin/python -m pip install --quiet -e '.[test]'
	touch $@

# MAIN JOB
lib: .venv
	.venv/bin/zirc --jobs $(JOBS) lib

# reduced SPEF and its Tcl per corner, with each corner's pins from its Liberty
nets: lib
	.venv/bin/zirc nets

playback: lib
	.venv/bin/zirc --jobs $(JOBS) playback

accuracy: .venv
	.venv/bin/zirc accuracy

# TESTS AND SIGN-OFF
check: lib nets playback
	.venv/bin/python -m pytest -q tests
	@status=0; signoff run signoff/zirc.toml || status=$$?; \
	echo; echo "PENDING (signoff/pending)"; \
	if [ -f signoff/pending ]; then cat signoff/pending; else echo "(no signoff/pending)"; fi; echo; \
	.venv/bin/python -m zirc.pending signoff/pending && .venv/bin/zirc misses && exit $$status

clean:
	rm -rf build .pytest_cache *.egg-info
	find . -path ./.venv -prune -o -name __pycache__ -type d -prune -exec rm -rf {} +
