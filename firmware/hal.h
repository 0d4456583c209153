#ifndef HAL_H
#define HAL_H

#include <stdint.h>

uint32_t reg_read(uint32_t offset);
void reg_write(uint32_t offset, uint32_t value);

#endif
