#include <stdio.h>
#include <stdlib.h>
#include <string.h>

#include "hal.h"

/* REGISTERS */
#define PLL_ID 0x00
#define PLL_CTRL 0x04
#define PLL_STATUS 0x08
#define PLL_BAND 0x0C
#define PLL_ICP 0x10
#define PLL_COUNT 0x14
#define PLL_TRIM 0x18

#define CTRL_ENABLE (1u << 0)
#define CTRL_START (1u << 1)
#define CTRL_RELOCK (1u << 4)
#define CTRL_BAND_OVERRIDE (1u << 5)
#define CTRL_ICP_OVERRIDE (1u << 6)

#define STATUS_LOCKED (1u << 0)
#define STATUS_LOST (1u << 1)
#define STATUS_SEARCH_FAILED (1u << 3)
#define STATUS_FAIL_HIGH (1u << 4)
#define STATUS_STATE(status) (((status) >> 8) & 0xF)
#define STATE_FAILED 8

#define ICP_CODE(icp) ((icp) & 0xFFu)

#define ID_VALUE 0x50510001u

/* Each poll is one register read, two reference cycles under test, so 2000 of them are 16 us. */
#define POLL_LIMIT 2000

enum outcome { LOCKED, FAILED_LOW, FAILED_HIGH, FAILED_LOCK, TIMED_OUT };

static const char *outcome_name[] = {"locked", "failed low", "failed high", "no lock", "timed out"};

static uint32_t nsel_of(unsigned ratio)
{
    return ratio == 18 ? 1u : ratio == 20 ? 2u : 0u;
}

static enum outcome wait_for_result(void)
{
    for (int poll = 0; poll < POLL_LIMIT; poll++) {
        uint32_t status = reg_read(PLL_STATUS);

        if (status & STATUS_LOCKED)
            return LOCKED;
        if (STATUS_STATE(status) == STATE_FAILED) {
            if (!(status & STATUS_SEARCH_FAILED))
                return FAILED_LOCK;
            return (status & STATUS_FAIL_HIGH) ? FAILED_HIGH : FAILED_LOW;
        }
    }
    return TIMED_OUT;
}

static enum outcome start(unsigned ratio, uint32_t options)
{
    reg_write(PLL_CTRL, CTRL_ENABLE | nsel_of(ratio) << 2 | options);
    return wait_for_result();
}

static void report(const char *name, enum outcome result)
{
    uint32_t band = reg_read(PLL_BAND), icp = reg_read(PLL_ICP), trim = reg_read(PLL_TRIM);

    /* TRIM holds twice the lock point's slope in counts a half window */
    fprintf(stderr, "%s: %s, band %u, icp %u, slope %u.%u\n", name, outcome_name[result],
            (unsigned)(band & 0xF), (unsigned)ICP_CODE(icp), (unsigned)(trim & 0xFFF) / 2,
            (unsigned)(trim & 1) * 5);
}

/* CASES */

static int lock_at(unsigned ratio)
{
    enum outcome result = start(ratio, 0);

    report("lock", result);
    return result == LOCKED ? 0 : 1;
}

static int pinned_calibration(unsigned ratio)
{
    enum outcome result = start(ratio, 0);
    uint32_t band, code;

    if (result != LOCKED)
        return 1;

    /* the search's band and trim written back as overrides, then a fresh start */
    band = reg_read(PLL_BAND) & 0xF;
    code = ICP_CODE(reg_read(PLL_ICP));
    reg_write(PLL_CTRL, 0);
    reg_write(PLL_BAND, band << 8);
    reg_write(PLL_ICP, code << 8);
    result = start(ratio, CTRL_BAND_OVERRIDE | CTRL_ICP_OVERRIDE);
    report("override", result);
    if (result != LOCKED)
        return 1;
    return (reg_read(PLL_BAND) & 0xF) == band && ICP_CODE(reg_read(PLL_ICP)) == code ? 0 : 1;
}

static int relock_after_loss(unsigned ratio)
{
    int poll;

    if (start(ratio, CTRL_RELOCK) != LOCKED)
        return 1;
    for (poll = 0; poll < POLL_LIMIT; poll++)
        if (reg_read(PLL_STATUS) & STATUS_LOST)
            break;
    if (poll == POLL_LIMIT) {
        fprintf(stderr, "relock: lost never set\n");
        return 1;
    }
    if (wait_for_result() != LOCKED) {
        fprintf(stderr, "relock: no lock after the loss\n");
        return 1;
    }
    reg_write(PLL_STATUS, STATUS_LOST);
    if (reg_read(PLL_STATUS) & STATUS_LOST) {
        fprintf(stderr, "relock: lost did not clear\n");
        return 1;
    }
    report("relock", LOCKED);
    return 0;
}

static int locked_or_failed(unsigned ratio)
{
    enum outcome result = start(ratio, 0);

    report("range end", result);
    return result == LOCKED || result == FAILED_LOW || result == FAILED_HIGH ? 0 : 1;
}

static int search_fails(unsigned ratio, enum outcome expected)
{
    enum outcome result = start(ratio, 0);

    report("out of range", result);
    return result == expected ? 0 : 1;
}

int main(int argc, char **argv)
{
    unsigned ratio;

    if (argc != 3 || (ratio = (unsigned)strtoul(argv[2], NULL, 10), ratio != 16 && ratio != 18 && ratio != 20)) {
        fprintf(stderr, "usage: bringup lock|override|relock|range-end|too-low|too-high 16|18|20\n");
        return 2;
    }
    if (reg_read(PLL_ID) != ID_VALUE) {
        fprintf(stderr, "no PLL at the expected address\n");
        return 1;
    }

    if (!strcmp(argv[1], "lock"))
        return lock_at(ratio);
    if (!strcmp(argv[1], "override"))
        return pinned_calibration(ratio);
    if (!strcmp(argv[1], "relock"))
        return relock_after_loss(ratio);
    if (!strcmp(argv[1], "range-end"))
        return locked_or_failed(ratio);
    if (!strcmp(argv[1], "too-low"))
        return search_fails(ratio, FAILED_LOW);
    if (!strcmp(argv[1], "too-high"))
        return search_fails(ratio, FAILED_HIGH);
    fprintf(stderr, "unknown case %s\n", argv[1]);
    return 2;
}
