use crate::design::Design;
use crate::floorplan::block::BLOCK_SPACE;
use crate::floorplan::row_block::{self, Block};
use crate::floorplan::{compensation, pair};
use crate::geometry::Rect;

pub const CELL_NAME: &str = "preamp_opamp";

pub const VDD: &str = "VDD";
pub const VSS: &str = "VSS";
pub const VREF: &str = "VREF";
pub const INM: &str = "INM";
pub const OUT: &str = "OUT";
pub const IBIAS: &str = "IBIAS";
pub const TAIL: &str = "TAIL";
pub const MIRROR: &str = "MIRROR";
pub const STAGE1: &str = "STAGE1";
pub const PORTS: [&str; 6] = [VDD, VSS, VREF, INM, OUT, IBIAS];

// CHANNELS
// Nanometres. Tracks run on Metal3 and the drops to them on Metal4. Every route carries tens of
// microamperes at most, so the width is set by a two by two array of Via3.

pub const TRACK_WIDTH: i64 = 800;
/// Space between tracks and from a track to a block's bound. It holds the wide-metal spaces of
/// Metal3 and Metal4.
pub const TRACK_SPACE: i64 = 600;
pub const TRACK_PITCH: i64 = TRACK_WIDTH + TRACK_SPACE;

/// The south channel's tracks, from the top down, between the bias family and the band above it.
/// Nets that only the band reaches lie highest and IBIAS, which only the bias family reaches,
/// lowest, so that a drop from above and a drop from below cross the same height only where
/// one of them passes a track that is not its own.
pub const SOUTH_TRACKS: [&str; 6] = [INM, VREF, VSS, TAIL, OUT, IBIAS];
/// The north channel's tracks, from the bottom up, over the band.
pub const NORTH_TRACKS: [&str; 2] = [MIRROR, STAGE1];

/// West of the pair a landing takes its TAIL exit down from Metal2 to Metal4.
pub const WEST_MARGIN: i64 = 2 * TRACK_SPACE + TRACK_WIDTH + TRACK_SPACE;

/// Height of a channel of `tracks` tracks with a space on each side.
pub const fn channel_height(tracks: usize) -> i64 {
    tracks as i64 * TRACK_PITCH + TRACK_SPACE
}

/// Width and height in nm of each block, each with its lower-left corner at its own origin.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Outlines {
    pub pair: (i64, i64),
    pub mirror: (i64, i64),
    pub second_stage: (i64, i64),
    pub compensation: (i64, i64),
    pub bias_family: (i64, i64),
}

/// Where each block sits in the op-amp, and the two channels.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub struct Placement {
    pub bounds: Rect,
    pub pair: Rect,
    pub mirror: Rect,
    pub second_stage: Rect,
    pub compensation: Rect,
    pub bias_family: Rect,
    pub south_channel: Rect,
    pub north_channel: Rect,
}

impl Outlines {
    /// Each block's outline from the design's spacings alone, cheap enough for every point of
    /// the optimiser's search.
    pub fn new(design: &Design) -> Result<Outlines, String> {
        let row = |block: Block| row_block::outline(block, design).map_err(|error| error.to_string());
        Ok(Outlines {
            pair: pair::outline(&design.devices.m1).map_err(|error| error.to_string())?,
            mirror: row(Block::Mirror)?,
            second_stage: row(Block::SecondStage)?,
            compensation: compensation::outline(design).map_err(|error| error.to_string())?,
            bias_family: row(Block::BiasFamily)?,
        })
    }
}

/// Width and height in nm of preamp_opamp.
pub fn outline(design: &Design) -> Result<(i64, i64), String> {
    let bounds = Placement::new(&Outlines::new(design)?).bounds;
    Ok((bounds.width(), bounds.height()))
}

impl Placement {
    /// The bias family lies along the south edge. Above it the south channel, then one band of
    /// the pair, the mirror, the second stage and the compensation from west to east, all on one
    /// base line, then the north channel. The mirror stands next to the pair, so that MIRROR and
    /// STAGE1 leave the pair's north edge and reach it over a short stretch of the north channel.
    pub fn new(outlines: &Outlines) -> Placement {
        let (bias_width, bias_height) = outlines.bias_family;
        let bias_family = Rect::new(0, 0, bias_width, bias_height);
        let south_low = bias_height;
        let band_low = south_low + channel_height(SOUTH_TRACKS.len());
        let mut x = WEST_MARGIN;
        let mut place = |(width, height): (i64, i64)| {
            let rect = Rect::new(x, band_low, x + width, band_low + height);
            x += width + BLOCK_SPACE;
            rect
        };
        let pair = place(outlines.pair);
        let mirror = place(outlines.mirror);
        let second_stage = place(outlines.second_stage);
        let compensation = place(outlines.compensation);
        let band_high = [pair, mirror, second_stage, compensation]
            .iter()
            .map(|rect| rect.y1)
            .max()
            .unwrap_or(band_low);
        let width = bias_width.max(compensation.x1);
        let north_high = band_high + channel_height(NORTH_TRACKS.len()) - TRACK_SPACE;
        Placement {
            bounds: Rect::new(0, 0, width, north_high),
            pair,
            mirror,
            second_stage,
            compensation,
            bias_family,
            south_channel: Rect::new(0, south_low, width, band_low),
            north_channel: Rect::new(0, band_high, width, north_high),
        }
    }

    /// The Metal3 track of a net in the south channel, across the whole cell.
    pub fn south_track(&self, net: &str) -> Option<Rect> {
        let index = SOUTH_TRACKS.iter().position(|name| *name == net)? as i64;
        let high = self.south_channel.y1 - TRACK_SPACE - index * TRACK_PITCH;
        Some(Rect::new(self.bounds.x0, high - TRACK_WIDTH, self.bounds.x1, high))
    }

    /// The Metal3 track of a net in the north channel, across the whole cell.
    pub fn north_track(&self, net: &str) -> Option<Rect> {
        let index = NORTH_TRACKS.iter().position(|name| *name == net)? as i64;
        let low = self.north_channel.y0 + TRACK_SPACE + index * TRACK_PITCH;
        Some(Rect::new(self.bounds.x0, low, self.bounds.x1, low + TRACK_WIDTH))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn outlines() -> Outlines {
        Outlines {
            pair: (55_920, 45_360),
            mirror: (80_000, 17_000),
            second_stage: (8_000, 14_000),
            compensation: (70_000, 12_000),
            bias_family: (330_000, 8_000),
        }
    }

    #[test]
    fn blocks_keep_their_space_and_the_bounds_hold_them() {
        let placement = Placement::new(&outlines());
        let blocks = [
            placement.pair,
            placement.mirror,
            placement.second_stage,
            placement.compensation,
            placement.bias_family,
        ];
        for (index, first) in blocks.iter().enumerate() {
            assert!(placement.bounds.contains(first));
            for second in &blocks[index + 1..] {
                assert!(!first.grow(BLOCK_SPACE / 2).overlaps(&second.grow(BLOCK_SPACE / 2)), "{first:?} {second:?}");
            }
        }
        assert_eq!(placement.bounds, Rect::new(0, 0, 330_000, 8_000 + 9_000 + 45_360 + 2_800));
    }

    #[test]
    fn tracks_lie_inside_their_channels_apart() {
        let placement = Placement::new(&outlines());
        let south: Vec<Rect> = SOUTH_TRACKS.iter().map(|net| placement.south_track(net).unwrap()).collect();
        for pair in south.windows(2) {
            assert_eq!(pair[0].y0 - pair[1].y1, TRACK_SPACE);
        }
        assert_eq!(placement.south_channel.y1 - south[0].y1, TRACK_SPACE);
        assert_eq!(south[5].y0 - placement.south_channel.y0, TRACK_SPACE);
        let stage1 = placement.north_track(STAGE1).unwrap();
        assert_eq!(stage1.y1, placement.bounds.y1);
        assert_eq!(placement.north_track(MIRROR).unwrap().y0 - placement.north_channel.y0, TRACK_SPACE);
        assert!(placement.south_track(MIRROR).is_none());
        assert!(placement.north_track(VSS).is_none());
    }

    #[test]
    fn a_wide_band_sets_the_width() {
        let mut wide = outlines();
        wide.bias_family = (100_000, 8_000);
        let placement = Placement::new(&wide);
        assert_eq!(placement.bounds.x1, placement.compensation.x1);
        assert_eq!(placement.mirror.x0, placement.pair.x1 + BLOCK_SPACE);
    }
}
