#ifndef HASVEL_H
#define HASVEL_H

#include <stdint.h>

#ifdef __cplusplus
extern "C" {
#endif

/* REGISTERS */
#define HASVEL_CTRL   0x0u
#define HASVEL_STATUS 0x1u
#define HASVEL_BAND   0x2u
#define HASVEL_TRIM   0x3u

#define HASVEL_CTRL_ENABLE      0x01u
#define HASVEL_CTRL_NSEL_SHIFT  1
#define HASVEL_CTRL_NSEL_MASK   0x06u
#define HASVEL_CTRL_RELOCK      0x08u

#define HASVEL_STATUS_LOCKED       0x01u
#define HASVEL_STATUS_LOSS_OF_LOCK 0x02u  /* sticky, write 1 to clear */
#define HASVEL_STATUS_BAND_FAIL    0x04u
#define HASVEL_STATUS_TRIM_LIMIT   0x08u
#define HASVEL_STATUS_STATE_SHIFT  4

#define HASVEL_N_MIN 12
#define HASVEL_N_MAX 15
#define HASVEL_POLL_US 1u

/* STATE FIELD */
enum hasvel_state {
  HASVEL_STATE_DISABLED = 0,
  HASVEL_STATE_SEARCH = 1,
  HASVEL_STATE_HELPER = 2,
  HASVEL_STATE_COUNTING = 3,
  HASVEL_STATE_LOCKED = 4,
  HASVEL_STATE_BAND_FAIL = 5
};

/* RESULTS */
enum hasvel_result {
  HASVEL_OK = 0,
  HASVEL_ERROR_ARGUMENT = -1,
  HASVEL_ERROR_BAND = -2,
  HASVEL_ERROR_TIMEOUT = -3
};

/* BUS */
typedef uint8_t (*hasvel_read_fn)(void *context, uint8_t address);
typedef void (*hasvel_write_fn)(void *context, uint8_t address, uint8_t value);
typedef void (*hasvel_delay_fn)(void *context, uint32_t microseconds);

struct hasvel_bus {
  hasvel_read_fn read;
  hasvel_write_fn write;
  hasvel_delay_fn delay;
  void *context;
};

struct hasvel_status {
  uint8_t locked;
  uint8_t loss_of_lock;
  uint8_t band_fail;
  uint8_t trim_limit;
  uint8_t state;
  uint8_t band;
  uint8_t trim;
};

int hasvel_read_status(const struct hasvel_bus *bus, struct hasvel_status *status);
int hasvel_start(const struct hasvel_bus *bus, unsigned n, int relock, uint32_t timeout_us,
                 struct hasvel_status *status);
int hasvel_wait_lock(const struct hasvel_bus *bus, uint32_t timeout_us, struct hasvel_status *status);
int hasvel_clear_loss_of_lock(const struct hasvel_bus *bus);
int hasvel_stop(const struct hasvel_bus *bus);

#ifdef __cplusplus
}
#endif

#endif
