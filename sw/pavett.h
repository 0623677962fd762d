#ifndef PAVETT_H
#define PAVETT_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* Register bus of the control logic. A write must have reached its register when
   write returns, and wait returns after the given number of reference cycles. A read
   or a write takes up to access_cycles reference cycles, at least 1. */
typedef struct pavett_bus {
  void *context;
  uint16_t (*read)(void *context, uint8_t address);
  void (*write)(void *context, uint8_t address, uint16_t data);
  void (*wait)(void *context, uint32_t ref_cycles);
  uint32_t access_cycles;
} pavett_bus;

typedef struct pavett_gears {
  uint8_t kp_high;  /* 0..7 */
  uint8_t kp_low;   /* 0..7 */
  uint8_t ki_high;  /* 0..15 */
  uint8_t ki_low;   /* 0..15 */
} pavett_gears;

/* GEARS as the logic leaves reset, in the field order of pavett_gears */
#define PAVETT_RESET_GEARS {7, 2, 15, 7}

typedef struct pavett_status_word {
  uint8_t state;  /* 0 RESET, 1 SEARCH, 2 ACQUIRE, 3 TRACK, 4 INJECT, 5 FAIL */
  uint8_t lock;
  uint8_t lol;
  uint8_t cal_fail;
  uint8_t ratio_error;
  uint8_t band;
  uint8_t fine;
  uint8_t handovers;
} pavett_status_word;

enum {
  PAVETT_OK = 0,
  PAVETT_BAD_RATIO = 1,
  PAVETT_TIMEOUT = 2,
  PAVETT_CAL_FAIL = 3,
  PAVETT_BAD_ARGUMENT = 4,
  PAVETT_REFUSED = 5,
  PAVETT_LOST = 6
};

typedef struct pavett_device pavett_device;

pavett_device *pavett_open(const pavett_bus *bus);
void pavett_close(pavett_device *device);
int pavett_set_ratio(pavett_device *device, unsigned n);
int pavett_set_gears(pavett_device *device, const pavett_gears *gears);
int pavett_calibrate(pavett_device *device);
int pavett_wait_lock(pavett_device *device, uint32_t max_ref_cycles);
int pavett_read_status(pavett_device *device, pavett_status_word *status);
const char *pavett_error_text(int code);

#ifdef __cplusplus
}
#endif

#endif
