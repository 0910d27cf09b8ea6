# DLL driver

CC ?= cc
CFLAGS ?= -O2
CFLAGS += -std=c99 -Wall -Wextra -Werror -fPIC
BUILD ?= ../build/sw

.PHONY: all test clean

all: $(BUILD)/libdll.so $(BUILD)/test_dll

# shared library for ctypes
$(BUILD)/libdll.so: dll.c dll.h | $(BUILD)
	$(CC) $(CFLAGS) -shared -o $@ dll.c

$(BUILD)/test_dll: test_dll.c dll.c dll.h | $(BUILD)
	$(CC) $(CFLAGS) -o $@ test_dll.c dll.c

$(BUILD):
	mkdir -p $@

test: $(BUILD)/test_dll
	$(BUILD)/test_dll

clean:
	rm -rf $(BUILD)
