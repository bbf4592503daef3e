/* Clock generator bring-up */

#include "clockgen_bringup.h"

#include <stddef.h>

/* Worst cases in lclk cycles, every window retried up to the time-out */
#define SEARCH_WINDOWS 5u
#define CHECK_WINDOWS 4u
#define IDLE_POLLS 16u
#define SEARCH_CYCLES                                                                          \
    (CLOCKGEN_SEQ_STARTUP_CYCLES                                                               \
     + SEARCH_WINDOWS * (CLOCKGEN_SEQ_SETTLE_CYCLES                                            \
                         + CLOCKGEN_SEQ_TIMEOUT_WINDOWS * CLOCKGEN_SEQ_SEARCH_WINDOW)          \
     + CHECK_WINDOWS * (CLOCKGEN_SEQ_SETTLE_CYCLES                                             \
                        + CLOCKGEN_SEQ_TIMEOUT_WINDOWS * CLOCKGEN_SEQ_CHECK_WINDOW))
#define LOCK_CYCLES                                                                            \
    (CLOCKGEN_SEQ_SETTLE_CYCLES                                                                \
     + CLOCKGEN_SEQ_ACQUIRE_WINDOWS * CLOCKGEN_SEQ_TIMEOUT_WINDOWS * CLOCKGEN_SEQ_LOCK_WINDOW)

static const uint8_t addresses[CLOCKGEN_REGISTER_COUNT] = CLOCKGEN_REGISTER_ADDRESSES;

void clockgen_default_settings(struct clockgen_settings *settings)
{
    settings->idle_polls = IDLE_POLLS;
    settings->search_polls = SEARCH_CYCLES;
    settings->trim_polls = CLOCKGEN_SEQ_SETTLE_CYCLES;
    settings->lock_polls = LOCK_CYCLES;
    settings->auto_relock = true;
}

int clockgen_read(const struct clockgen_bus *bus, uint8_t address, uint8_t *value)
{
    if (bus->read(bus->context, address, value) != 0) {
        return CLOCKGEN_ERROR_BUS;
    }
    return CLOCKGEN_OK;
}

/* The logic flags a refused write in STATUS.bus_error, read back at once */
int clockgen_write(const struct clockgen_bus *bus, uint8_t address, uint8_t value)
{
    uint8_t status = 0;

    if (bus->write(bus->context, address, value) != 0) {
        return CLOCKGEN_ERROR_BUS;
    }
    if (clockgen_read(bus, CLOCKGEN_STATUS, &status) != CLOCKGEN_OK) {
        return CLOCKGEN_ERROR_BUS;
    }
    if (status & CLOCKGEN_STATUS_BUS_ERROR_MASK) {
        return CLOCKGEN_ERROR_BUS;
    }
    return CLOCKGEN_OK;
}

int clockgen_read_registers(const struct clockgen_bus *bus, uint8_t values[CLOCKGEN_REGISTER_COUNT])
{
    for (size_t index = 0; index < CLOCKGEN_REGISTER_COUNT; index++) {
        int result = clockgen_read(bus, addresses[index], &values[index]);
        if (result != CLOCKGEN_OK) {
            return result;
        }
    }
    return CLOCKGEN_OK;
}

/* Split FAIL into the failure code and the loss-of-lock code */
int clockgen_read_fail(const struct clockgen_bus *bus, uint8_t *reason, uint8_t *loss)
{
    uint8_t value = 0;
    int result = clockgen_read(bus, CLOCKGEN_FAIL, &value);

    if (result != CLOCKGEN_OK) {
        return result;
    }
    *reason = (value & CLOCKGEN_FAIL_REASON_MASK) >> CLOCKGEN_FAIL_REASON_SHIFT;
    *loss = (value & CLOCKGEN_FAIL_LOSS_MASK) >> CLOCKGEN_FAIL_LOSS_SHIFT;
    return CLOCKGEN_OK;
}

const char *clockgen_result_name(int result)
{
    switch (result) {
    case CLOCKGEN_OK:
        return "ok";
    case CLOCKGEN_ERROR_BUS:
        return "bus_error";
    case CLOCKGEN_ERROR_SEARCH_FAILED:
        return "search_failed";
    case CLOCKGEN_ERROR_NO_COUNT:
        return "no_count";
    case CLOCKGEN_ERROR_TIMEOUT:
        return "timeout";
    case CLOCKGEN_ERROR_NO_LOCK:
        return "no_lock";
    case CLOCKGEN_ERROR_ARGUMENT:
        return "argument";
    default:
        return "unknown";
    }
}

/* Poll STATUS until one of the wanted flags or search_failed is set */
static int wait_status(const struct clockgen_bus *bus, uint8_t wanted, uint32_t limit,
                       struct clockgen_report *report)
{
    wanted |= CLOCKGEN_STATUS_SEARCH_FAILED_MASK;
    for (uint32_t poll = 0; poll < limit; poll++) {
        int result = clockgen_read(bus, CLOCKGEN_STATUS, &report->status);
        if (result != CLOCKGEN_OK) {
            return result;
        }
        report->polls++;
        if (report->status & wanted) {
            return CLOCKGEN_OK;
        }
    }
    return CLOCKGEN_ERROR_TIMEOUT;
}

static int wait_idle(const struct clockgen_bus *bus, uint32_t limit, struct clockgen_report *report)
{
    for (uint32_t poll = 0; poll < limit; poll++) {
        int result = clockgen_read(bus, CLOCKGEN_STATE, &report->state);
        if (result != CLOCKGEN_OK) {
            return result;
        }
        report->polls++;
        if ((report->state & CLOCKGEN_STATE_STATE_MASK) == CLOCKGEN_STATE_IDLE) {
            return CLOCKGEN_OK;
        }
    }
    return CLOCKGEN_ERROR_TIMEOUT;
}

/* Map a stopped calibration to a result through STATUS and FAIL */
static int failure(const struct clockgen_bus *bus, struct clockgen_report *report)
{
    int result = clockgen_read_fail(bus, &report->fail, &report->loss);
    if (result != CLOCKGEN_OK) {
        return result;
    }

    if ((report->status & CLOCKGEN_STATUS_NO_COUNT_MASK) || report->fail == CLOCKGEN_FAIL_NO_COUNT) {
        return CLOCKGEN_ERROR_NO_COUNT;
    }
    if (report->fail == CLOCKGEN_FAIL_TIMEOUT) {
        return CLOCKGEN_ERROR_TIMEOUT;
    }
    if (report->fail == CLOCKGEN_FAIL_NO_LOCK) {
        return CLOCKGEN_ERROR_NO_LOCK;
    }
    return CLOCKGEN_ERROR_SEARCH_FAILED;
}

/* Read the registers of the report last, keeping the first error */
static int finish(const struct clockgen_bus *bus, struct clockgen_report *report, int result)
{
    uint8_t fail = 0;
    struct {
        uint8_t address;
        uint8_t *value;
    } reads[] = {
        {CLOCKGEN_BAND, &report->band},   {CLOCKGEN_TRIM, &report->trim},
        {CLOCKGEN_GAIN, &report->gain},   {CLOCKGEN_FAIL, &fail},
        {CLOCKGEN_STATE, &report->state}, {CLOCKGEN_STATUS, &report->status},
    };

    if (result == CLOCKGEN_ERROR_BUS) {
        return result;
    }
    for (size_t index = 0; index < sizeof(reads) / sizeof(reads[0]); index++) {
        if (clockgen_read(bus, reads[index].address, reads[index].value) != CLOCKGEN_OK) {
            return CLOCKGEN_ERROR_BUS;
        }
    }
    report->fail = (fail & CLOCKGEN_FAIL_REASON_MASK) >> CLOCKGEN_FAIL_REASON_SHIFT;
    report->loss = (fail & CLOCKGEN_FAIL_LOSS_MASK) >> CLOCKGEN_FAIL_LOSS_SHIFT;
    return result;
}

int clockgen_bringup(const struct clockgen_bus *bus, const struct clockgen_settings *settings,
                     struct clockgen_report *report)
{
    struct clockgen_settings defaults;
    uint8_t control;
    int result;

    if (bus == NULL || bus->read == NULL || bus->write == NULL || report == NULL) {
        return CLOCKGEN_ERROR_ARGUMENT;
    }
    if (settings == NULL) {
        clockgen_default_settings(&defaults);
        settings = &defaults;
    }
    *report = (struct clockgen_report){0};

    /* Disable, which stops the sequencer in IDLE */
    result = clockgen_write(bus, CLOCKGEN_CTRL, 0);
    if (result == CLOCKGEN_OK) {
        result = wait_idle(bus, settings->idle_polls, report);
    }
    if (result == CLOCKGEN_OK) {
        result = clockgen_write(bus, CLOCKGEN_STATUS, CLOCKGEN_STATUS_LOST_LOCK_MASK);
    }
    if (result != CLOCKGEN_OK) {
        return finish(bus, report, result);
    }

    /* Enable and start the band search */
    control = CLOCKGEN_CTRL_ENABLE_MASK | CLOCKGEN_CTRL_START_MASK;
    if (settings->auto_relock) {
        control |= CLOCKGEN_CTRL_AUTO_RELOCK_MASK;
    }
    result = clockgen_write(bus, CLOCKGEN_CTRL, control);
    if (result != CLOCKGEN_OK) {
        return finish(bus, report, result);
    }

    /* Wait for the search, then read the band and its gain */
    result = wait_status(bus, CLOCKGEN_STATUS_SEARCH_DONE_MASK, settings->search_polls, report);
    if (result == CLOCKGEN_OK && (report->status & CLOCKGEN_STATUS_SEARCH_FAILED_MASK)) {
        result = failure(bus, report);
    }
    if (result != CLOCKGEN_OK) {
        return finish(bus, report, result);
    }
    if (clockgen_read(bus, CLOCKGEN_BAND, &report->band) != CLOCKGEN_OK
        || clockgen_read(bus, CLOCKGEN_GAIN, &report->gain) != CLOCKGEN_OK) {
        return CLOCKGEN_ERROR_BUS;
    }

    /* Wait for the pump trim */
    result = wait_status(bus, CLOCKGEN_STATUS_TRIM_DONE_MASK, settings->trim_polls, report);
    if (result == CLOCKGEN_OK && (report->status & CLOCKGEN_STATUS_SEARCH_FAILED_MASK)) {
        result = failure(bus, report);
    }
    if (result != CLOCKGEN_OK) {
        return finish(bus, report, result);
    }
    if (clockgen_read(bus, CLOCKGEN_TRIM, &report->trim) != CLOCKGEN_OK) {
        return CLOCKGEN_ERROR_BUS;
    }

    /* Wait for lock */
    result = wait_status(bus, CLOCKGEN_STATUS_LOCKED_MASK, settings->lock_polls, report);
    if (result == CLOCKGEN_OK && !(report->status & CLOCKGEN_STATUS_LOCKED_MASK)) {
        result = failure(bus, report);
    }
    return finish(bus, report, result);
}
