/* Clock generator bring-up */

#ifndef CLOCKGEN_BRINGUP_H
#define CLOCKGEN_BRINGUP_H

#include <stdbool.h>
#include <stdint.h>

#include "clockgen_regs.h"

/* Result codes */
enum clockgen_result {
    CLOCKGEN_OK = 0,
    CLOCKGEN_ERROR_BUS = 1,
    CLOCKGEN_ERROR_SEARCH_FAILED = 2,
    CLOCKGEN_ERROR_NO_COUNT = 3,
    CLOCKGEN_ERROR_TIMEOUT = 4,
    CLOCKGEN_ERROR_NO_LOCK = 5,
    CLOCKGEN_ERROR_ARGUMENT = 6
};

/* Platform access to one register. A non-zero return is a fault of the bus itself. */
typedef int (*clockgen_read_fn)(void *context, uint8_t address, uint8_t *value);
typedef int (*clockgen_write_fn)(void *context, uint8_t address, uint8_t value);

struct clockgen_bus {
    clockgen_read_fn read;
    clockgen_write_fn write;
    void *context;
};

/* Poll limits. Every poll is one register read, which takes at least one lclk cycle. */
struct clockgen_settings {
    uint32_t idle_polls;
    uint32_t search_polls;
    uint32_t trim_polls;
    uint32_t lock_polls;
    bool auto_relock;
};

/* Register values read during the bring-up, with FAIL split into its reason and loss codes */
struct clockgen_report {
    uint8_t band;
    uint8_t gain;
    uint8_t trim;
    uint8_t status;
    uint8_t state;
    uint8_t fail;
    uint8_t loss;
    uint32_t polls;
};

void clockgen_default_settings(struct clockgen_settings *settings);
int clockgen_bringup(const struct clockgen_bus *bus, const struct clockgen_settings *settings,
                     struct clockgen_report *report);

int clockgen_read(const struct clockgen_bus *bus, uint8_t address, uint8_t *value);
int clockgen_write(const struct clockgen_bus *bus, uint8_t address, uint8_t value);
int clockgen_read_registers(const struct clockgen_bus *bus, uint8_t values[CLOCKGEN_REGISTER_COUNT]);
int clockgen_read_fail(const struct clockgen_bus *bus, uint8_t *reason, uint8_t *loss);

const char *clockgen_result_name(int result);

#endif
