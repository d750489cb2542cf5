# goagelib build

PYTHON ?= python3
JOBS ?= $(shell nproc)
GOAGELIB = $(PYTHON) -m goagelib

# cells and corners with a written library
CELLS = sg13g2_dfrbp_2 sg13g2_dlhrq_1
CORNERS = typ_1p20V_25C typ_1p20V_25C_eol

NETLIST_STAMP = build/netlist/.written
LIBRARIES = $(CORNERS:%=build/lib/%.lib)

.PHONY: all netlists libraries characterize sample verify report summary test signoff clean

all: netlists libraries

# fresh and aged netlists of every cell at every corner
netlists: $(NETLIST_STAMP)

$(NETLIST_STAMP): $(wildcard cells/*.toml profiles/*.toml goagelib/aging/*.py decks/stress.sp.j2)
	$(GOAGELIB) netlists -j $(JOBS)
	touch $@

# one merged library per corner from the committed per-cell files
libraries: $(LIBRARIES)

build/lib/%.lib: $(wildcard lib/*/*.lib)
	mkdir -p build/lib
	$(GOAGELIB) merge -o $@ lib/$*/*.lib

# rebuild every committed per-cell file
characterize: netlists
	$(GOAGELIB) characterize --cells $(CELLS) --corners $(CORNERS) -j $(JOBS)

# rebuild the CI sample into build/sample
sample: netlists
	$(GOAGELIB) sample -j $(JOBS)

# the project's own checks on the written libraries
verify: netlists libraries
	$(GOAGELIB) verify \
	  --fresh build/lib/typ_1p20V_25C.lib --aged build/lib/typ_1p20V_25C_eol.lib \
	  --libraries 'build/lib/*.lib' \
	  --hidden-libraries 'lib/*/*.lib'
	$(GOAGELIB) verify --only beside_kit --corner typ_1p20V_25C \
	  --beside-fresh build/lib/typ_1p20V_25C.lib --beside-aged build/lib/typ_1p20V_25C_eol.lib
	$(GOAGELIB) verify --only kit_power --kit-power-libraries 'lib/typ_1p20V_25C/*.lib' --corner typ_1p20V_25C
	$(GOAGELIB) verify --only power --power-library build/lib/typ_1p20V_25C.lib --corner typ_1p20V_25C
	$(GOAGELIB) verify --only power --power-library build/lib/typ_1p20V_25C_eol.lib --corner typ_1p20V_25C_eol
	$(GOAGELIB) verify --only sta_power --sta-power-library build/lib/typ_1p20V_25C.lib --corner typ_1p20V_25C
	$(GOAGELIB) verify --only sta_power --sta-power-library build/lib/typ_1p20V_25C_eol.lib --corner typ_1p20V_25C_eol
	$(GOAGELIB) verify --only path --path-library build/lib/typ_1p20V_25C.lib --corner typ_1p20V_25C
	$(GOAGELIB) verify --only path --path-library build/lib/typ_1p20V_25C_eol.lib --corner typ_1p20V_25C_eol
	$(GOAGELIB) verify --only constraints --constraint-library build/lib/typ_1p20V_25C.lib --corner typ_1p20V_25C
	$(GOAGELIB) verify --only constraints --constraint-library build/lib/typ_1p20V_25C_eol.lib --corner typ_1p20V_25C_eol

# the degradation report and the kit power reason into build/report
report: netlists
	$(GOAGELIB) report -j $(JOBS)

# the committed summary, written again from the report
summary: report
	cp build/report/degradation.rst doc/degradation.rst

test:
	$(PYTHON) -m pytest -m "not miss"

signoff: all
	signoff run signoff/goagelib.toml

clean:
	rm -rf build
