pub mod command;
pub mod follower;
pub mod headroom;
pub mod targets;
