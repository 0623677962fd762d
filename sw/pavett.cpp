#include "pavett.h"

#include <new>

struct pavett_device {
  pavett_bus bus;
  uint64_t spent;  // reference cycles of waits and bus accesses
};

namespace {

// REGISTER MAP
constexpr uint8_t kRatio = 0;
constexpr uint8_t kGears = 1;
constexpr uint8_t kControl = 2;
constexpr uint8_t kStatus = 5;
constexpr uint8_t kCodes = 6;

constexpr uint16_t kEnable = 1u << 0;
constexpr uint16_t kInjectAllowed = 1u << 2;

constexpr unsigned kRatioMin = 6;
constexpr unsigned kRatioMax = 9;

// TIMING
constexpr uint32_t kPollCycles = 4;
constexpr uint32_t kResetHoldCycles = 2;

uint16_t bits(uint16_t word, unsigned low, unsigned width) {
  return static_cast<uint16_t>((word >> low) & ((1u << width) - 1u));
}

uint16_t read(pavett_device *device, uint8_t address) {
  device->spent += device->bus.access_cycles;
  return device->bus.read(device->bus.context, address);
}

void write(pavett_device *device, uint8_t address, uint16_t data) {
  device->spent += device->bus.access_cycles;
  device->bus.write(device->bus.context, address, data);
}

void wait(pavett_device *device, uint32_t cycles) {
  device->spent += cycles;
  device->bus.wait(device->bus.context, cycles);
}

// The logic takes a write at a falling reference edge, so one cycle is let pass
// before the read-back even if the bus returns as soon as it has driven the write.
bool write_checked(pavett_device *device, uint8_t address, uint16_t data) {
  write(device, address, data);
  wait(device, 1);
  return read(device, address) == data;
}

bool ratio_error(pavett_device *device) {
  return bits(read(device, kStatus), 6, 1) != 0;
}

// A callback that throws must not unwind into a C caller, so every entry point
// turns an exception into PAVETT_BAD_ARGUMENT.
template <typename Body>
int guarded(pavett_device *device, Body body) {
  if (device == nullptr) return PAVETT_BAD_ARGUMENT;
  try {
    return body();
  } catch (...) {
    return PAVETT_BAD_ARGUMENT;
  }
}

}  // namespace

extern "C" {

pavett_device *pavett_open(const pavett_bus *bus) {
  if (bus == nullptr || bus->read == nullptr || bus->write == nullptr || bus->wait == nullptr ||
      bus->access_cycles == 0)
    return nullptr;
  auto *device = new (std::nothrow) pavett_device;
  if (device != nullptr) {
    device->bus = *bus;
    device->spent = 0;
  }
  return device;
}

void pavett_close(pavett_device *device) {
  delete device;
}

int pavett_set_ratio(pavett_device *device, unsigned n) {
  return guarded(device, [&] {
    if (n < kRatioMin || n > kRatioMax) return PAVETT_BAD_RATIO;
    bool kept = write_checked(device, kRatio, static_cast<uint16_t>(n));
    if (!kept || ratio_error(device)) return PAVETT_REFUSED;
    return PAVETT_OK;
  });
}

int pavett_set_gears(pavett_device *device, const pavett_gears *gears) {
  return guarded(device, [&] {
    if (gears == nullptr || gears->kp_high > 7 || gears->kp_low > 7 || gears->ki_high > 15 ||
        gears->ki_low > 15)
      return PAVETT_BAD_ARGUMENT;
    auto word = static_cast<uint16_t>(gears->kp_high | gears->kp_low << 3 | gears->ki_high << 6 |
                                      gears->ki_low << 10);
    return write_checked(device, kGears, word) ? PAVETT_OK : PAVETT_REFUSED;
  });
}

int pavett_calibrate(pavett_device *device) {
  return guarded(device, [&] {
    // Hold the sequencer in reset first, so a search starts even when it was already enabled
    if (!write_checked(device, kControl, kInjectAllowed)) return PAVETT_REFUSED;
    wait(device, kResetHoldCycles);
    return write_checked(device, kControl, kEnable | kInjectAllowed) ? PAVETT_OK : PAVETT_REFUSED;
  });
}

// The bound covers the status reads as well as the waits. Polling stops when the
// next read would no longer fit, so only a bound shorter than one read is passed.
int pavett_wait_lock(pavett_device *device, uint32_t max_ref_cycles) {
  return guarded(device, [&] {
    const uint64_t start = device->spent;
    const uint64_t access = device->bus.access_cycles;
    for (;;) {
      uint16_t status = read(device, kStatus);
      if (bits(status, 5, 1)) return PAVETT_CAL_FAIL;
      if (bits(status, 3, 1)) return PAVETT_OK;
      uint64_t used = device->spent - start;
      if (used + access > max_ref_cycles) return bits(status, 4, 1) ? PAVETT_LOST : PAVETT_TIMEOUT;
      uint64_t room = max_ref_cycles - used - access;
      if (room > 0) wait(device, static_cast<uint32_t>(room < kPollCycles ? room : kPollCycles));
    }
  });
}

int pavett_read_status(pavett_device *device, pavett_status_word *status) {
  return guarded(device, [&] {
    if (status == nullptr) return PAVETT_BAD_ARGUMENT;
    uint16_t word = read(device, kStatus);
    uint16_t codes = read(device, kCodes);
    status->state = static_cast<uint8_t>(bits(word, 0, 3));
    status->lock = static_cast<uint8_t>(bits(word, 3, 1));
    status->lol = static_cast<uint8_t>(bits(word, 4, 1));
    status->cal_fail = static_cast<uint8_t>(bits(word, 5, 1));
    status->ratio_error = static_cast<uint8_t>(bits(word, 6, 1));
    status->handovers = static_cast<uint8_t>(bits(word, 8, 4));
    status->band = static_cast<uint8_t>(bits(codes, 0, 6));
    status->fine = static_cast<uint8_t>(bits(codes, 6, 6));
    return PAVETT_OK;
  });
}

const char *pavett_error_text(int code) {
  switch (code) {
    case PAVETT_OK: return "ok";
    case PAVETT_BAD_RATIO: return "N outside 6 to 9";
    case PAVETT_TIMEOUT: return "no lock within the bound";
    case PAVETT_CAL_FAIL: return "calibration failed (cal_fail)";
    case PAVETT_BAD_ARGUMENT: return "bad argument";
    case PAVETT_REFUSED: return "write refused by the device";
    case PAVETT_LOST: return "lock lost (lol) and not regained within the bound";
    default: return "unknown error code";
  }
}

}
