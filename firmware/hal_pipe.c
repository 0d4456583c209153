#include <stdio.h>
#include <stdlib.h>

#include "hal.h"

/* Under test each register access is a line to the bench on stdout, answered on stdin. */

static uint32_t answer(void)
{
    char line[64];
    unsigned long value;

    if (!fgets(line, sizeof line, stdin) || sscanf(line, "%lx", &value) != 1) {
        fprintf(stderr, "hal: the bench did not answer\n");
        exit(3);
    }
    return (uint32_t)value;
}

uint32_t reg_read(uint32_t offset)
{
    printf("R %02x\n", (unsigned)offset);
    fflush(stdout);
    return answer();
}

void reg_write(uint32_t offset, uint32_t value)
{
    printf("W %02x %08lx\n", (unsigned)offset, (unsigned long)value);
    fflush(stdout);
    answer();
}
