all: cosim

include rtl/rtl.mk
