# ------------------------------------------------------------------
# merge.mk: one library from the per-cell Liberty files
# ------------------------------------------------------------------
LIBRARY := $(shell cat library.txt)
CELLS   := $(shell cat cells.txt)

all: $(LIBRARY).lib

# header once, then the cell group of every listed cell
$(LIBRARY).lib: header.lib cells.txt library.txt $(CELLS:%=cells/%.lib)
	{ cat header.lib; \
	  for cell in $(CELLS); do \
	    sed -n "/\/\* cell: $$cell \*\//,/\/\* end cell: $$cell \*\//p" cells/$$cell.lib; \
	  done; \
	  echo "}"; } > $@.part
	mv $@.part $@

.PHONY: all
